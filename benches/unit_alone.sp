unit_alone: one unit transconductor on its own, outputs held at node 2's level
* Inputs at vcm1 (0.379 V) with a differential AC of 1 V, outputs held at vcm2 (0.400 V) by 0 V sources;
* vtune at 0.74 V (the code that calibration reaches at tt), vdref 0.140 V, sub_en high. cmc comes from a
* copy of the unit's output source as a diode carrying 0.4 uA, as the cmfb's ctl diode gives it.
* Figures: gu_us, the differential output current over the differential input at 1 kHz; phase_1m_deg,
* its phase at 1 MHz, positive for a lead (the drain loops and the drawn wiring); idd_ua, the unit's supply current at rest.
.options method=gear reltol=1e-4 klu

vdd vdd 0 {vdd}
* the bias block's 1 uA into ib, with a source's output resistance
iib vdd ib 1u
rib vdd ib 50meg
vdref vdref 0 0.140
vtune vtune 0 0.74
vsub sub_en 0 {vdd}

* cmc: the output source as a diode at 0.4 uA
xcd cmc cmc scd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrcd vdd scd 0 rppd w=0.5u l=1750u
icd cmc 0 0.4u

vcm1 hold1 0 0.379
vcm2 hold2 0 0.400
vip inp hold1 dc 0 ac 0.5
vin inn hold1 dc 0 ac -0.5
vop outp hold2 0
von outn hold2 0

xdut vdd 0 inp inn outp outn vtune cmc sub_en ib vdref transconductor

.control
op
let idd = -1e6*i(vdd)
echo "idd_ua = $&idd"
ac lin 1 1k 1k
let gu = 1e6*real(i(vop) - i(von))
echo "gu_us = $&gu"
ac lin 1 1meg 1meg
let phase1m = 180/pi*cph(i(vop) - i(von))
echo "phase_1m_deg = $&phase1m"
.endc
.end
