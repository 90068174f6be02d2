* Replica: two chopped units integrating dVref onto a copy of shaper node 2
.subckt replica vdd vss vtune sub_en vcm2 vrefp vrefn vthp vthn rst int chop ib outp outn vdref

* Control complements (kit inverters, from the logic's buffered outputs)
xinvc chop_b chop vdd vss sg13g2_inv_1
xinvi int_b int vdd vss sg13g2_inv_1
xinvr rst_b rst vdd vss sg13g2_inv_1

* Local bias: the bias block's 2 uA into one PMOS reference, 1 uA for every unit and cmfb diode
xbn0 ib ib vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u           ; 2 uA diode, the units' 2u/4u finger
xbn1 pbr ib vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u          ; 2 uA into the PMOS reference
xbp0 pbr pbr vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u        ; reference, 0.5 uA a 4u/8u finger
xbpu ibu pbr vdd vdd sg13_lv_pmos w=24u l=8u ng=6 as=4.7p ad=4.7p ps=27.6u pd=27.6u         ; 3 uA: the two integrating units and Cr's cmfb
xbpd ibd pbr vdd vdd sg13_lv_pmos w=48u l=8u ng=12 as=9.2p ad=9.2p ps=54.1u pd=54.1u        ; 6 uA: the five input dummies and their cmfb
xbpo ibo pbr vdd vdd sg13_lv_pmos w=64u l=8u ng=16 as=12.2p ad=12.2p ps=71.8u pd=71.8u      ; 8 uA: the eight output dummies

* Input chopper: ina = vrefp, inb = vrefn while chop is low; crossed while chop is high
xsa1n ina chop_b vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa1p ina chop vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2n inb chop_b vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2p inb chop vrefn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1n ina chop vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb1p ina chop_b vrefn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2n inb chop vrefp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb2p inb chop_b vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The two integrating units
xgma vdd vss ina inb uop uon vtune ctl sub_en ibu vdref transconductor
xgmb vdd vss ina inb uop uon vtune ctl sub_en ibu vdref transconductor

* Output dummies: with the two above, node 2's ten unit outputs, biased like node 2's and on Cr's cmfb.
* A biased unit's output is ~109 fF a side against ~16 fF for one with its feeds and sources off (the
* drain loop's Miller charge), so only biased dummies keep Cr a copy of node 2. Their output conductance
* (~6 nS a side each) leaks the integral by T/2tau ~1.5%, where node 2 sees it beside G22's 4 Gu
xdo1 vdd vss vcm2 vcm2 uop uon vtune ctl sub_en ibo vdref transconductor
xdo2 vdd vss vcm2 vcm2 uop uon vtune ctl sub_en ibo vdref transconductor
xdo3 vdd vss vcm2 vcm2 uop uon vtune ctl sub_en ibo vdref transconductor
xdo4 vdd vss vcm2 vcm2 uop uon vtune ctl sub_en ibo vdref transconductor
xdo5 vdd vss vcm2 vcm2 uop uon vtune ctl sub_en ibo vdref transconductor
xdo6 vdd vss vcm2 vcm2 uop uon vtune ctl sub_en ibo vdref transconductor
xdo7 vdd vss vcm2 vcm2 uop uon vtune ctl sub_en ibo vdref transconductor
xdo8 vdd vss vcm2 vcm2 uop uon vtune ctl sub_en ibo vdref transconductor

* Cr's common mode, sensed on Cr like node 2's
xcm vdd vss outp outn vcm2 ctl ibu cmfb

* Input dummies: node 2's five unit inputs (G12 and G22) on Cr; their outputs shorted, held by their own cmfb
xdi1 vdd vss outp outn dump dump vtune ctld sub_en ibd vdref transconductor
xdi2 vdd vss outp outn dump dump vtune ctld sub_en ibd vdref transconductor
xdi3 vdd vss outp outn dump dump vtune ctld sub_en ibd vdref transconductor
xdi4 vdd vss outp outn dump dump vtune ctld sub_en ibd vdref transconductor
xdi5 vdd vss outp outn dump dump vtune ctld sub_en ibd vdref transconductor
xcmd vdd vss dump dump vcm2 ctld ibd cmfb
xcd1 dump vss cap_cmim w=39.58u l=39.58u     ; with xcd2 the ten outputs' loop sees node 2's 4.7 pF: a few fF rang at 18 MHz
xcd2 dump vss cap_cmim w=39.58u l=39.58u

* Output chopper, swapped together with the input so the units' offsets cancel
xoa1n cp chop_b uop vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoa1p cp chop uop vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoa2n cn chop_b uon vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoa2p cn chop uon vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xob1n cp chop uon vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xob1p cp chop_b uon vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xob2n cn chop uop vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xob2p cn chop_b uop vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Integrate onto Cr, or park the units' current in the followers, which hold cp, cn at Cr's own voltage:
* parked at any other voltage, the units' side would take charge from Cr at every reconnection
xian outp int cp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiap outp int_b cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibn outn int cn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibp outn int_b cn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpan parkp int_b cp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpap parkp int cp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbn parkn int_b cn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbp parkn int cn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Followers: parkp copies outp, parkn copies outn. Two-stage Miller OTAs at unity gain: while parked the
* units push their signal current (~0.16 uA a side) into them, and a single stage's 1/gm (~35 kOhm) left
* the parked side 12 mV off Cr (0.3% of the integral at each reconnection)
xftp ftp pbr vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=3.2p ad=3.2p ps=18.5u pd=18.5u         ; 2 uA tail
xfp1 fpa parkp ftp ftp sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; inverting input, pair bulk at its source
xfp2 fpx outp ftp ftp sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; on Cr: weak inversion, the tail keeps 0.1 V at 1.08 V
xfn1 fpa fpa vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; mirror, 0.5 uA a 2u/2u finger
xfn2 fpx fpa vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      ; mirror
xfs1 parkp fpx vss vss sg13_lv_nmos w=16u l=2u ng=8 as=3.2p ad=3.2p ps=18.5u pd=18.5u     ; output stage, 4 uA at the mirror's density
xfl1 parkp pbr vdd vdd sg13_lv_pmos w=32u l=8u ng=8 as=6.4p ad=6.4p ps=37.0u pd=37.0u      ; 4 uA load
xfcp fpx fzp cap_cmim w=18.2u l=18.2u                                                    ; 0.5 pF Miller: ~17 MHz
xfrp fzp parkp vss rppd w=0.5u l=19.5u                                                   ; ~10 kOhm ~ 1/gm of xfs1: no right-half-plane zero
xftn ftn pbr vdd vdd sg13_lv_pmos w=16u l=8u ng=4 as=3.2p ad=3.2p ps=18.5u pd=18.5u
xfm1 fna parkn ftn ftn sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xfm2 fnx outn ftn ftn sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xfo1 fna fna vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xfo2 fnx fna vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xfs2 parkn fnx vss vss sg13_lv_nmos w=16u l=2u ng=8 as=3.2p ad=3.2p ps=18.5u pd=18.5u
xfl2 parkn pbr vdd vdd sg13_lv_pmos w=32u l=8u ng=8 as=6.4p ad=6.4p ps=37.0u pd=37.0u
xfcn fnx fzn cap_cmim w=18.2u l=18.2u
xfrn fzn parkn vss rppd w=0.5u l=19.5u

* Reset to -Vth: outp to vthn, outn to vthp
xran outp rst vthn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrap outp rst_b vthn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbn outn rst vthp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbp outn rst_b vthp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cr: node 2's MIMs, and a copy of the peak detector's 100 fF
xcrp1 outp vss cap_cmim w=39.58u l=39.58u    ; 2.35 pF, node 2's geometry
xcrp2 outp vss cap_cmim w=39.58u l=39.58u    ; 2.35 pF
xcrn1 outn vss cap_cmim w=39.58u l=39.58u    ; 2.35 pF
xcrn2 outn vss cap_cmim w=39.58u l=39.58u    ; 2.35 pF
xdlp outp vss cap_cmim w=8.16u l=8.16u       ; 100 fF, peak detector copy
xdln outn vss cap_cmim w=8.16u l=8.16u       ; 100 fF

* Wire estimates: node 2's 40 fF a side, split over Cr and the units' side
cwp outp vss 20f
cwn outn vss 20f
cwu1 uop vss 10f
cwu2 uon vss 10f
cwc1 cp vss 10f
cwc2 cn vss 10f
cwa ina vss 5f
cwb inb vss 5f
cwd dump vss 10f
cwo ibo vss 10f
cwk1 parkp vss 5f
cwk2 parkn vss 5f
.ends replica
