csa_gain: the CSA's amplifier alone, its gain with out at vref and at vref + 0.2 V
* Figures: a0_db and a0_top_db (out over in at 10 Hz), out_v and out_top_v (the levels they were taken at).
* The reset gates are tied to vdd, so Mf, Mz and Mz' are off: their transconductance, 32 times Mf's for Mz
* (0.5 uS at 25 C to 4 uS at 85 C), loads out only near DC, where it would bound any amplifier to ~60 dB at
* 85 C and hide what this figure is for (whether the amplifier's devices stay saturated over the swing).
.options method=gear reltol=1e-4
.nodeset v(in)=0.3 v(out)=0.58 v(in_top)=0.3 v(out_top)=0.78

vdd vdd 0 {vdd}
vcm vcm 0 0.38
rpzp pzp vcm 1meg
rpzn pzn vcm 1meg
rpzpt pzpt vcm 1meg
rpznt pznt vcm 1meg

* Each CSA's input is held at DC through 1 MH from out less a level shift, set after a first
* operating point so that out lands at vref (0.5825 V, the ladder's top) and 0.2 V above it, and is driven at
* 10 Hz through 1 F.
iib vdd ib 10u
rib vdd ib 50meg
xcsa vdd 0 in out vdd pzp pzn vcm ib csa
vsh out sh 0.3
lfb sh in 1meg
cdr in dr 1
vdr dr 0 dc 0 ac 1
cwout out 0 20f

iibt vdd ibt 10u
ribt vdd ibt 50meg
xcsat vdd 0 in_top out_top vdd pzpt pznt vcm ibt csa
vsht out_top sht 0.5
lfbt sht in_top 1meg
cdrt in_top drt 1
vdrt drt 0 dc 0 ac 1
cwoutt out_top 0 20f

.control
set num_threads=1
op
let shift = 0.5825 - v(in)
let shift_top = 0.7825 - v(in_top)
set shift = "$&shift"
set shift_top = "$&shift_top"
alter vsh dc = $shift
alter vsht dc = $shift_top
op
let vo = v(out)
let vot = v(out_top)
echo "out_v = $&vo"
echo "out_top_v = $&vot"
ac lin 1 10 10
let a0 = db(-v(out))
let a0t = db(-v(out_top))
echo "a0_db = $&a0"
echo "a0_top_db = $&a0t"
.endc
.end
