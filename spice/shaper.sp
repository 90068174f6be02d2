* gm-C biquad shaper: two integrating nodes of repeated unit transconductors
.subckt shaper vdd vss inp inn outp outn vtune sub_en vcm1 vcm2 ib vdref

* Node 1 (inp/inn): C1 = 7.2 pF a side. On inp, 6.4 pF is the CSA's Cz; the rest is here.
xc1p inp vss cap_cmim w=23.09u l=23.09u      ; 0.8 pF, with Cz makes C1
xc1n1 inn vss cap_cmim w=34.64u l=34.64u     ; 1.8 pF
xc1n2 inn vss cap_cmim w=34.64u l=34.64u     ; 1.8 pF
xc1n3 inn vss cap_cmim w=34.64u l=34.64u     ; 1.8 pF
xc1n4 inn vss cap_cmim w=34.64u l=34.64u     ; 1.8 pF, four make C1 on the quiet side

* Node 2 (outp/outn): C2 = 4.8 pF a side, less the peak detector's 0.1 pF
xc2p1 outp vss cap_cmim w=39.58u l=39.58u    ; 2.35 pF, the replica's Cr geometry
xc2p2 outp vss cap_cmim w=39.58u l=39.58u    ; 2.35 pF
xc2n1 outn vss cap_cmim w=39.58u l=39.58u    ; 2.35 pF
xc2n2 outn vss cap_cmim w=39.58u l=39.58u    ; 2.35 pF

* G12, one unit: node 2 back onto node 1 with its outputs crossed (negative feedback)
xg12 vdd vss outp outn inn inp vtune ctl1 sub_en ib vdref transconductor

* G21, six units: node 1 forward onto node 2
xg21a vdd vss inp inn outp outn vtune ctl2 sub_en ib vdref transconductor
xg21b vdd vss inp inn outp outn vtune ctl2 sub_en ib vdref transconductor
xg21c vdd vss inp inn outp outn vtune ctl2 sub_en ib vdref transconductor
xg21d vdd vss inp inn outp outn vtune ctl2 sub_en ib vdref transconductor
xg21e vdd vss inp inn outp outn vtune ctl2 sub_en ib vdref transconductor
xg21f vdd vss inp inn outp outn vtune ctl2 sub_en ib vdref transconductor

* G22, four units: node 2 onto itself with outputs crossed (damping, Q = 0.5)
xg22a vdd vss outp outn outn outp vtune ctl2 sub_en ib vdref transconductor
xg22b vdd vss outp outn outn outp vtune ctl2 sub_en ib vdref transconductor
xg22c vdd vss outp outn outn outp vtune ctl2 sub_en ib vdref transconductor
xg22d vdd vss outp outn outn outp vtune ctl2 sub_en ib vdref transconductor

* Common-mode loops: node 1 at vcm1 through G12, node 2 at vcm2 through G21 and G22
xcm1 vdd vss inp inn vcm1 ctl1 ib cmfb
xcm2 vdd vss outp outn vcm2 ctl2 ib cmfb

* Node 1's class-AB common-mode sink, off at rest. A PMOS pair compares node 1's CM (gates on inp and
* inn) with vcm1; the CM side's current, mirrored five times, holds ab low until the vcm1 side carries
* five times the CM side's current, about nUt ln 5 ~55 mV above vcm1, clear of the node-1 cmfb's own
* offset (up to ~35 mV at ff_cold, where its tails run 20% high). Then ab rises and the sinks pull both sides
* of node 1 down (several uA), removing the CM step of a single-sided injection within ~0.1 us.
xabb abpb ib vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u         ; 1 uA from ib, no diode of its own
xabpb abpb abpb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u
xabt abt abpb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u         ; 1 uA tail
xabs1 abs inp abt abt sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; CM side, half on each node
xabs2 abs inn abt abt sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xabr ab vcm1 abt abt sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u          ; vcm1 side
xabd abs abs vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xabm1 ab abs vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; five copies: 5:1 against the vcm1 side
xabm2 ab abs vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xabm3 ab abs vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xabm4 ab abs vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xabm5 ab abs vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsk1 inp ab vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; W/L 2: ~4 nA leak at 85 C, > 5 uA with ab high
xsk2 inn ab vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire estimates
cw1p inp vss 30f
cw1n inn vss 30f
cw2p outp vss 40f
cw2n outn vss 40f
cwt vtune vss 60f
cwab ab vss 3f
.ends shaper
