servo_loop: baseline servo around the CSA, diode and node-1 load, broken at vg
* Figures: pm_deg and ugf_khz (Middlebrook double injection between the servo output and the
* reset gates), dc_out_v, vg_v, servo_offset_mv (out less the servo's vref pin, which sits below the
* ladder's 0.5825 V by Mz' current in its ~20 kOhm), reset_pole_krad (Mf's source conductance over Cf, at
* the operating point), and the same with the highest leakage of the range (3.6 nA, that of 85 C) added at
* this corner: dc_out_leak_v, vg_leak_v, servo_offset_leak_mv.
.include benches/detector.inc
.param acv=0 aci=0
.options method=gear reltol=1e-4
.nodeset v(in)=0.28 v(out)=0.58 v(vg)=0.24 v(vgs)=0.24
.nodeset v(xcsa.xamp.vbaf)=0.5 v(xcsa.xamp.vbpf)=0.8 v(xcsa.xamp.vbcf)=0.5

vdd vdd 0 {vdd}

* Bias block stand-ins: currents through a source impedance; vref from the ladder's top (0.5825 V, ~20 kOhm)
iib vdd ib 10u
rib vdd ib 50meg
iibs vdd ibs 1u
ribs vdd ibs 50meg
vrefsrc vrefl 0 0.5825
rrefsrc vrefl vref 20k

* Front end, the probe between the servo output and the gates of Mf, Mz and Mz'
xdet in detector
ileak in 0 dc 0
xcsa vdd 0 in out vg pzp pzn vref ib csa
xservo vdd 0 out vref vgs ibs servo
vt vg vgs dc 0 ac {acv}
it 0 vgs dc 0 ac {aci}
cwout out 0 20f
cwvg vg 0 10f

* Shaper node 1: its own MIM on each side (Cz completes C1 on the + side); DC held at vcm1, 0.3785 V
* through a choke, damped to stand for the node's finite DC impedance
vcm1 cm1 0 0.3785
xc1p pzp 0 cap_cmim w=23.09u l=23.09u
lpzp pzp cm1 1
rpzp pzp cm1 330k
xc1n pzn 0 cap_cmim w=69.28u l=69.28u
lpzn pzn cm1 1
rpzn pzn cm1 330k

.control
set num_threads=1
op
let dcout = v(out)
let vgate = v(vg)
let pole = 1e-3*(@n.xcsa.xfeedback.xmf.nsg13_lv_pmos[gm] + @n.xcsa.xfeedback.xmf.nsg13_lv_pmos[gmb] + @n.xcsa.xfeedback.xmf.nsg13_lv_pmos[gds])/200f
echo "dc_out_v = $&dcout"
echo "vg_v = $&vgate"
let offset = 1000*(v(out) - v(vref))
echo "reset_pole_krad = $&pole"
echo "servo_offset_mv = $&offset"

* the diode's leakage at 85 C added, whatever the corner's own
alter ileak dc = 3.6n
op
let dcout = v(out)
let vgate = v(vg)
let offset = 1000*(v(out) - v(vref))
echo "dc_out_leak_v = $&dcout"
echo "vg_leak_v = $&vgate"
echo "servo_offset_leak_mv = $&offset"
alter ileak dc = 0

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
alterparam acv=1
alterparam aci=0
reset
ac dec 40 0.1 100meg
set p1 = $curplot
alterparam acv=0
alterparam aci=1
reset
ac dec 40 0.1 100meg
let tv = -{$p1}.v(vgs)/{$p1}.v(vg)
let ip = -i(vt)
let ti = (1 - ip)/ip
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let ugf = fu/1e3
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf"
.endc
.end
