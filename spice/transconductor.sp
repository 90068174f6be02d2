* Unit transconductor: drain-driven triode pair with regulated feeds and a subthreshold compensation pair
.subckt transconductor vdd vss inp inn outp outn vtune cmc sub_en ib vdref

* Bias from the 1 uA at ib
xmb ib ib vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u              ; 1 uA diode
xmbp pb ib vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u             ; 1 uA into pb
xmpb pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u             ; PMOS reference, weak inversion

* Triode pair: the V-I element, sources at vss, gates at vtune
xtp1 tp vtune tpm vss sg13_lv_nmos w=0.3u l=8.65u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u         ; two halves in series of 0.3/8.65, the Gm of one 0.3/18 (the split lowers it 3.6% at one length): 5.2 um^2, a third of 0.5/30's channel charge on tp
xtp2 tpm vtune vss vss sg13_lv_nmos w=0.3u l=8.65u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u         ; halves drawn ABBA with tn's
xtn1 tn vtune tnm vss sg13_lv_nmos w=0.3u l=8.65u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtn2 tnm vtune vss vss sg13_lv_nmos w=0.3u l=8.65u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Regulated feeds: each triode's current comes straight from the opposite output
xfp outn gp tp vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; W/L 0.5: its gate no lower than 0.16 V at the drain's low end, hot with fast NMOS
xfn outp gn tn vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Level shifts up from the triode drains: u = t + Vsg, bulk at source (unity gain)
xup vss tp up up sg13_lv_pmos w=48u l=0.25u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u             ; W/L 192: Vsg ~0.26 V at ~0.5 uA, short for a fast u node
xun vss tn un un sg13_lv_pmos w=48u l=0.25u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
xsup up cu vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; moderate inversion: little noise onto t, cu swings little
xsun un cu vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Error amplifiers: force u onto the input, so t = in - Vsg
xtap ep pb vdd vdd sg13_lv_pmos w=48u l=2u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u         ; 6 uA tail: the drain loop fast enough at ss_cold with the weaker feed
xap ap inp ep ep sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u             ; 2 uA, weak inversion, 16 um^2 for 1/f
xbp gp up ep ep sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xmap ap ap vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u            ; mirror W/L 2: Vdsat 0.17 V hot with fast NMOS, at the feed's lowest gate; 32 um^2 for 1/f
xmgp gp ap vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xtan en pb vdd vdd sg13_lv_pmos w=48u l=2u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u
xan an inn en en sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xbn gn un en en sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xczp gp zp cap_cmim w=8.7u l=8.7u                                                            ; 115 fF and 64k: dominant pole with a zero, for the 6 uA tails
xrzp zp vss vss rppd w=0.5u l=125u
xman an an vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmgn gn an vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

xczn gn zn cap_cmim w=8.7u l=8.7u
xrzn zn vss vss rppd w=0.5u l=125u

* Triode-drain common mode: a replica chain from vdref (shift, then the sub pair's input shift) is held
* at the shifted input common mode (the chain's centre), which sets the current of every shift so that
* t_cm = vdref at any input common mode. The sense is linear: gates on resistor taps, not on the inputs.
xur vss vdref ur ur sg13_lv_pmos w=48u l=0.25u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u          ; replica of xup
xsur ur cu vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhr vss ur hr hr sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u             ; replica of xhp
xtar hr pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u            ; 1 uA
xtac ec pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u            ; 1 uA tail
xcc cu cc ec ec sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u               ; chain centre: input CM + Vsg
xcr cd hr ec ec sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmcd cd cd vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; L 8: the common-mode amplifier's gain, Gm within 1.3%/100 mV of input CM at tt
xmcu cu cd vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Subthreshold pair, untailed. PMOS shifts from the inputs, a chain between them tapped at a quarter
* from each end, and a replica diode from each shift: Vsg(s1) = Vsg(replica) + vd / 4, free of the
* input common mode. S1 sources more as vd rises, so its drain goes to outp (a1 adds, a3 > 0).
xtah hp pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u            ; 1 uA
xtbh hn pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u
xhp vss inp hp hp sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xhn vss inn hn hn sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xrc1 hn m1 vss rppd w=0.5u l=486u                                                            ; 250k: m1 a quarter up from hn
xrc2 m1 cc vss rppd w=0.5u l=486u                                                            ; 250k
xrc4 cc m2 vss rppd w=0.5u l=486u                                                            ; 250k
xrc3 m2 hp vss rppd w=0.5u l=486u                                                            ; 250k
xdp hp lp lp hp sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u               ; replica diode, 20 nA
xdn hn ln ln hn sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xklp lp ib vss vss sg13_lv_nmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; ~20 nA from ib
xkln ln ib vss vss sg13_lv_nmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1a outp ln s1m s1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; two halves in series, 1/2 in all: a quarter of the replica, ~7 nA
xs1b s1m ln s1 s1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; halves drawn ABBA with s2's
xs2a outn lp s2m s2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2b s2m lp s2 s2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1 m1 sub_en s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; source switch
xw2 m2 sub_en s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Output sources, degenerated by rppd (I R ~0.3 V), gate cmc from the cmfb
xop outp cmc sop vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; W/L 1: ctl keeps range at ss_hot (1/4 railed it), small gate for ctl's pole
xon outn cmc son vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrop vdd sop vss rppd w=0.5u l=1750u                                                         ; 900k
xron vdd son vss rppd w=0.5u l=1750u

.ends transconductor
