csa_loop: CSA feedback loop through Cf, diode and node-1 load, broken at the amplifier output
* Figures: pm_deg and ugf_mhz (Middlebrook double injection between the amplifier output and the feedback
* half of a second, equal front end), dc_out_v, out_minus_node1_v, i0_na, reset_pole_krad (Mf's source
* conductance over Cf), mz_ratio_rest, mz_ratio_step, mz_ratio_tail and mz_ratio_error_pct, rise_ns
* (closed-loop time constant from a 1 ns, 2 fC pulse) and csa_current_ua (vdd current of the CSA, from a
* transient).
.include benches/detector.inc
.param acv=0 aci=0
.options method=gear reltol=1e-4
.nodeset v(in)=0.28 v(out)=0.58 v(vg)=0.24 v(in2)=0.28 v(outa)=0.58 v(outf)=0.58 v(vg2)=0.24
* the bias filters' outputs too: without them the operating point at ss_cold fell back to a transient one
* that had not charged the 4 pF filters, and the amplifier sat with its sources off
.nodeset v(xcsa.xamp.vbaf)=0.5 v(xcsa.xamp.vbpf)=0.8 v(xcsa.xamp.vbcf)=0.5
.nodeset v(xamp.vbaf)=0.5 v(xamp.vbpf)=0.8 v(xamp.vbcf)=0.5

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* Bias block stand-ins: currents through a source impedance; vref (the ladder's top, ~20 kOhm) and vcm1 at
* the ladder's levels, 0.5825 and 0.3785 V. On the ladder, vcm1 also falls with Mz' current drawn at vref
* (up to ~1.7 mV at 85 C); here it does not, so out_minus_node1_v reads that much low.
vrefsrc vrefl 0 0.5825
rrefsrc vrefl vref 20k
rrefsrc2 vrefl vref2 20k
vcm1 cm1 0 0.3785

* Front end as the channel has it: diode with a 2 fC, 1 ns test charge, CSA, servo, node 1
iib vdd ib 10u
rib vdd ib 50meg
iibs vdd ibs 1u
ribs vdd ibs 50meg
xdet in detector
iq in 0 pwl(0 0 2u 0 2.0002u 2u 2.0010u 2u 2.0012u 0)
xcsa vddc 0 in out vg pzp pzn vref ib csa
xservo vdd 0 out vref vg ibs servo
cwout out 0 20f
cwvg vg 0 10f
xc1p pzp 0 cap_cmim w=23.09u l=23.09u
lpzp pzp cm1 1
rpzp pzp cm1 330k
xc1n pzn 0 cap_cmim w=69.28u l=69.28u
lpzn pzn cm1 1
rpzn pzn cm1 330k

* An equal front end with the CSA in its two halves and the probe between them
iib2 vdd ib2 10u
rib2 vdd ib2 50meg
iibs2 vdd ibs2 1u
ribs2 vdd ibs2 50meg
xdet2 in2 detector
xamp vdd 0 in2 outa ib2 csa_amp
vt outf outa dc 0 ac {acv}
it 0 outa dc 0 ac {aci}
xfb vdd 0 in2 outf vg2 pzp2 pzn2 vref2 csa_feedback
xservo2 vdd 0 outf vref2 vg2 ibs2 servo
cwout2 outf 0 20f
cwvg2 vg2 0 10f
xc1p2 pzp2 0 cap_cmim w=23.09u l=23.09u
lpzp2 pzp2 cm1 1
rpzp2 pzp2 cm1 330k
xc1n2 pzn2 0 cap_cmim w=69.28u l=69.28u
lpzn2 pzn2 cm1 1
rpzn2 pzn2 cm1 330k

* Reset devices frozen at one instant of a pulse: one more feedback half whose terminals are held at the
* front end's operating point (in, vg, vref), with out and node 1+ moved to each case below. The servo
* (crossover below 1 kHz) and the virtual ground hold vg and in through a pulse, so Mz against 32 Mf here
* is the copy's error at that instant.
vfin fin 0 0.28
vfvg fvg 0 0.2
vfref fref 0 0.5825
vfout fout 0 0.5825
vfpzp fpzp 0 0.3785
vfpzn fpzn 0 0.3785
xfz vdd 0 fin fout fvg fpzp fpzn fref csa_feedback

.save v(out) v(in) v(vg) v(vref) v(pzp) v(outf) v(outa) v(in2) i(vt) i(vddc)

.control
set num_threads=1
op
let dcout = v(out)
let headroom = v(out) - v(pzp)
let i0 = 1e9*@n.xcsa.xamp.xn0o1.nsg13_lv_nmos[ids]
let pole = 1e-3*(@n.xcsa.xfeedback.xmf.nsg13_lv_pmos[gm] + @n.xcsa.xfeedback.xmf.nsg13_lv_pmos[gmb] + @n.xcsa.xfeedback.xmf.nsg13_lv_pmos[gds])/200f
echo "dc_out_v = $&dcout"
echo "out_minus_node1_v = $&headroom"
echo "i0_na = $&i0"
echo "reset_pole_krad = $&pole"

* Mz against 32 Mf over node 1's swing; 1 is an exact copy. At 40 fC, out steps 200 mV and node 1+ steps
* Cz/C1 of it (178 mV) at the same instant (step). The node-1 CM sink takes the common half of that away
* within 0.15 us, and node 1's differential half (89 mV at most) then falls as (1 + w0 t) exp(-w0 t),
* while out falls with the reset time constant, 1.7 us at the fastest corner (85 C) and 10 to 14 us
* elsewhere: by the time out has lost half its step, node 1+ is at most about +60 mV, so out
* +100 mV with node 1+ at +90 mV bounds the tail (tail). Node 1+ below rest only widens Mz's Vsd.
let vin_op = v(in)
let vg_op = v(vg)
let vref_op = v(vref)
let vout_op = v(out)
let vn1_op = v(pzp)
let vout_step = v(out) + 0.2
let vn1_step = v(pzp) + 0.178
let vout_tail = v(out) + 0.1
let vn1_tail = v(pzp) + 0.09
set vout_op = "$&vout_op"
set vn1_op = "$&vn1_op"
set vout_step = "$&vout_step"
set vn1_step = "$&vn1_step"
set vout_tail = "$&vout_tail"
set vn1_tail = "$&vn1_tail"
alter vfin dc = vin_op
alter vfvg dc = vg_op
alter vfref dc = vref_op
alter vfpzn dc = vn1_op
alter vfout dc = $vout_op
alter vfpzp dc = $vn1_op
op
let mz = @n.xfz.xmz.nsg13_lv_pmos[ids]/(32*@n.xfz.xmf.nsg13_lv_pmos[ids])
set mz_rest = "$&mz"
alter vfout dc = $vout_step
alter vfpzp dc = $vn1_step
op
let mz = @n.xfz.xmz.nsg13_lv_pmos[ids]/(32*@n.xfz.xmf.nsg13_lv_pmos[ids])
set mz_step = "$&mz"
alter vfout dc = $vout_tail
alter vfpzp dc = $vn1_tail
op
let mz = @n.xfz.xmz.nsg13_lv_pmos[ids]/(32*@n.xfz.xmf.nsg13_lv_pmos[ids])
set mz_tail = "$&mz"
echo "mz_ratio_rest = $mz_rest"
echo "mz_ratio_step = $mz_step"
echo "mz_ratio_tail = $mz_tail"
let worst = 100*max(max(abs($mz_rest - 1), abs($mz_step - 1)), abs($mz_tail - 1))
echo "mz_ratio_error_pct = $&worst"

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
alterparam acv=1
alterparam aci=0
reset
ac dec 40 10 10g
set p1 = $curplot
alterparam acv=0
alterparam aci=1
reset
ac dec 40 10 10g
let tv = -{$p1}.v(outa)/{$p1}.v(outf)
let ip = -i(vt)
let ti = (1 - ip)/ip
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tl)
let tph = 180/pi*cph(tl)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let ugf = fu/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
destroy all
alterparam acv=0
alterparam aci=0
reset

* step response and supply current
tran 0.1n 2.5u 0 1n
meas tran vbase avg v(out) from=1.9u to=1.99u
meas tran vtop avg v(out) from=2.15u to=2.2u
let v63 = vbase + 0.632*(vtop - vbase)
meas tran t63 when v(out)=$&v63 rise=1 from=2u
let rise = 1e9*(t63 - 2.0006u)
echo "rise_ns = $&rise"
meas tran icsa avg i(vddc) from=1.5u to=1.99u
let icsa_ua = -1e6*icsa
echo "csa_current_ua = $&icsa_ua"
.endc
.end
