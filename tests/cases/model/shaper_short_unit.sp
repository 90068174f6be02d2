* a shaper whose unit instance has lost a port
.subckt shaper vdd vss inp inn outp outn vtune sub_en vcm1 vcm2 ib vdref
xg12 vdd vss outp outn inn inp vtune ctl1 sub_en ib transconductor
xg21a vdd vss inp inn outp outn vtune ctl2 sub_en ib vdref transconductor
.ends shaper
