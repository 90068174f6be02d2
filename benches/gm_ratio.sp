* gm_ratio: replica 2 Gu/Cr against the shaper's w0, each unit its own instance, cmfbs in; Cr x 1.05 as its known answer
.include spice/shaper.sp
.include spice/replica.sp

xbias vdd 0 iref ib_csa ib_servo ib_shaper ib_replica ib_dac ib_cmp vref vcm1 vcm2 vrefp vrefn vthp vthn vdref bias
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref dc 10u
rrefsrc iref 0 10meg
xlcsa ib_csa ib_csa 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsrv ib_servo ib_servo 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlcmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vtune near where calibration lands at tt (the ratio moves little with vtune)
.param vtune_bench = 0.75
vvt vtune 0 {vtune_bench}
vsub sub_en 0 {vdd}

* Shaper, with the CSA's Cz on node 1+ and an AC current into it
xshaper vdd 0 n1p n1n outp outn vtune sub_en vcm1 vcm2 ib_shaper vdref shaper
xcz n1p 0 cap_cmim w=65.3u l=65.3u
iac 0 n1p dc 0 ac 1
cloadp outp 0 100f
cloadn outn 0 100f

* Replica integrating; a resistor holds Cr's difference at DC. Being real, it adds only to the real part
* of the admittance across Cr, and k and Cr below are read from the imaginary part of 1/v(cr) alone.
* (An inductor of 1e6 H held it before: ngspice's operating point by transient, which these netlists
* need, never settled its current, and the ratio read 0.4 to 0.8% off the DC operating point.)
xreplica vdd 0 vtune sub_en vcm2 rvp rvn vthp vthn rst int chop ib_replica cr_p cr_n vdref replica
vrst rst 0 0
vint int 0 {vdd}
vchop chop 0 0
vrvp rvp vcm2 dc 0 ac 0.5
vrvn rvn vcm2 dc 0 ac 0.5 180
rhold cr_p cr_n 1meg
icrp 0 cr_p dc 0 ac 0
icrn 0 cr_n dc 0 ac 0 180
* known answer: these grow to 5% of Cr after the first reading, which must then fall by 1 - 1/1.05
* (4.76%; ratio_error_pct itself moves by that share of k / w0)
ckap cr_p 0 1e-18
ckan cr_n 0 1e-18

* The shaper and the replica share the bias block, so each is driven in its own analysis: driven
* together, the shaper's 1 A into node 1 reached the replica through vcm2 and the bias mirrors, and
* the replica's mismatch turned it into a differential current at f0
.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
* Each analysis's operating point straight from a 20 us transient (100 ns steps; each ac finds its own):
* on the extracted units Newton and gmin stepping fail and source stepping takes 8 minutes to reach the
* same point (the ratio within 0.002% of it; 100 us gives the same to 0.0001%). The bench's runner
* (benches/gm_ratio.py) finds that point once and runs these lines with it as a .nodeset and Newton first
* (the ratio 0.001% above this deck's own at tt and in two mismatch samples, in about half the time)
optran 0 0 0 100n 20u 0
alter @vrvp[acmag] = 0
alter @vrvn[acmag] = 0
ac dec 200 50k 5meg
let h = v(outp) - v(outn)
let ph = cph(h)
meas ac f0 when ph = -1.5707963
let w0 = 2 * pi * f0
set w0_text = $&w0
set f0_text = $&f0

alter @iac[acmag] = 0
alter @vrvp[acmag] = 0.5
alter @vrvn[acmag] = 0.5
ac lin 1 $f0_text $f0_text
let r = 1 / (v(cr_p) - v(cr_n))
let k = 2 * pi * frequency / imag(r)
let ratio_error = 100 * (k / $w0_text - 1)
let k_value = vecmax(real(k))
let ratio_value = vecmax(real(ratio_error))
set ratio_text = $&ratio_value
set k_text = $&k_value

alter @vrvp[acmag] = 0
alter @vrvn[acmag] = 0
alter @icrp[acmag] = 0.5
alter @icrn[acmag] = 0.5
ac lin 1 $f0_text $f0_text
let cr = imag(1 / (v(cr_p) - v(cr_n))) / (2 * pi * frequency)
let cr_value = vecmax(real(cr))
echo "cr_farad = $&cr_value"

let cr_added = 0.05 * cr_value
alter ckap = $&cr_added
alter ckan = $&cr_added
alter @icrp[acmag] = 0
alter @icrn[acmag] = 0
alter @vrvp[acmag] = 0.5
alter @vrvn[acmag] = 0.5
ac lin 1 $f0_text $f0_text
let r5 = 1 / (v(cr_p) - v(cr_n))
let k5 = 2 * pi * frequency / imag(r5)
let shift = vecmax(real(100 * (k5 / $w0_text - 1))) - $ratio_text
let reading = vecmax(real(100 * (k5 / $k_text - 1)))
echo "known_shift_pct = $&shift"
echo "known_reading_pct = $&reading"
echo "w0_rad_s = $w0_text"
echo "k_rad_s = $k_text"
if abs(reading + 5) <= 0.3
  echo "ratio_error_pct = $ratio_text"
else
  echo "ERROR: Cr x 1.05 moved the reading by $&reading %, not -5 +- 0.3: no ratio figure"
end
.endc
.end
