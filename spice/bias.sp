* Bias: current mirrors from the 10 uA reference and one rppd ladder for every reference level
.subckt bias vdd vss iref ib_csa ib_servo ib_shaper ib_replica ib_dac ib_cmp vref vcm1 vcm2 vrefp vrefn vthp vthn vdref

* ---- NMOS input: self-biased low-voltage cascode. The pin iref is the cascode gate: Vgs(main) + 10 uA x rn.
* Main W/L = 1 at 10 uA (moderate inversion, Vgs 0.42 to 0.50 V); cascode W/L = 4, so its Vgs is lower
* and the main device keeps Vds ~0.24 to 0.27 V with rn = 15.6 k. The pin sits at 0.56 to 0.67 V: the
* source's 10 MOhm takes 0.6% of the reference, the largest part of every branch's error.
xn1 nm1 gn vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u        ; main, 10 uA
xn2 gn iref nm1 vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u      ; cascode, long for gain
xrn iref gn vss rppd w=1u l=60u                                                           ; 15.6 k: 0.156 V
* 1:1 copy sinking the PMOS master's 10 uA; its cascode keeps the main's Vds within 8 mV of the input's
xn3 nm2 gn vss vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn4 pc iref nm2 vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* ---- PMOS master: self-biased low-voltage cascode, 10 units of 1 uA; pg - pc = 10 uA x rp.
* Unit: main w=4u l=4u (1 uA at Vsg 0.44 to 0.54 V), cascode w=4u l=1u (Vsg ~0.08 V lower), so every main
* device sits at Vsd ~0.16 to 0.18 V, and each output (same unit, same density, its own cascode) copies the
* master's Vsd to within 2 mV for any output from 0 to vdd - 0.25 V (0.8 V at 1.08 V; ~1 GOhm at 10 uA).
xp1m pm0 pg vdd vdd sg13_lv_pmos w=40u l=4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xp2m pg pc pm0 vdd sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xrp pg pc vss rppd w=1u l=45u    ; 11.7 k: 0.117 V

* ---- Current outputs: the unit repeated as fingers (ng), each output with its own cascode
* ib_csa 10 uA
xp1a pma pg vdd vdd sg13_lv_pmos w=40u l=4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xp2a ib_csa pc pma vdd sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
* ib_servo 1 uA
xp1b pmb pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2b ib_servo pc pmb vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ib_shaper 13 uA
xp1c pmc pg vdd vdd sg13_lv_pmos w=52u l=4u ng=13 as=10.5p ad=10.5p ps=61.2u pd=61.2u
xp2c ib_shaper pc pmc vdd sg13_lv_pmos w=52u l=1u ng=13 as=10.5p ad=10.5p ps=61.2u pd=61.2u
* ib_replica 2 uA
xp1d pmd pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xp2d ib_replica pc pmd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* ib_dac 2 uA
xp1e pme pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xp2e ib_dac pc pme vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* ib_cmp 1 uA
xp1f pmf pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2f ib_cmp pc pmf vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ladder injection 14 uA into the ladder's top (vref)
xp1g pmg pg vdd vdd sg13_lv_pmos w=56u l=4u ng=14 as=10.6p ad=10.6p ps=65.3u pd=65.3u
xp2g vref pc pmg vdd sg13_lv_pmos w=56u l=1u ng=14 as=10.6p ad=10.6p ps=65.3u pd=65.3u

* ---- Ladder, one divider for every voltage output. Its top (vref) is fed half from vdd through rt
* (85.7 k) and half by the 14 uA copy: V = (vdd/Rt + I)(Rt || Rb), with vdd/Rt = I at 1.2 V. The supply
* part falls with vdd where the current part rises with the sheet resistance, so at the corners (1.08 V
* with wcs, 1.32 V with bcs) the levels stay within ~5 mV (at a crossing, 1.08 V with bcs, they fall ~10%
* as a plain divider's would). Every tap is a fixed fraction of the top.
* 21 uA in the ladder keeps the taps near 15 to 20 kOhm: the replica's 2.4 pF pair settles from a full kick
* to 1 uV at tt in 1 us, 61 uV at ss_cold where its reset switches are slowest (a differential kick turns
* into common mode through the taps' unequal impedance, and that common mode must die fast too).
* Between vrefp and vrefn there are four units u (16.75 mV); from there out to vthp and vthn four steps
* u' each side, 0.3% longer, so (vthp - vthn)/(vrefp - vrefn) = 1 + 2 u'/u = 3.006 (200 mV plus half a DAC
* step). Each half about vcm2 has that ratio, so a current drawn at vcm2 leaves it alone; vcm1 splits the
* two units below vcm2 without changing their sum.
xrt1 vdd rt1 vss rppd w=1u l=82.64u    ; rt = 4 x 21.4 k
xrt2 rt1 rt2 vss rppd w=1u l=82.64u
xrt3 rt2 rt3 vss rppd w=1u l=82.64u
xrt4 rt3 vref vss rppd w=1u l=82.64u
xrv vref vthp vss rppd w=4u l=59.426u      ; 82.5 mV: vref 0.5825 V, 0.204 V above vcm1 for the CSA's Mz
xru1 vthp l1 vss rppd w=4u l=12.002u      ; u'
xru2 l1 l2 vss rppd w=4u l=12.002u        ; u'
xru3 l2 l3 vss rppd w=4u l=12.002u        ; u'
xru4 l3 vrefp vss rppd w=4u l=12.002u     ; u'
xru5 vrefp l4 vss rppd w=4u l=11.966u     ; u
xru6 l4 vcm2 vss rppd w=4u l=11.966u      ; u: vcm2 0.40 V
xru7 vcm2 vcm1 vss rppd w=4u l=15.437u    ; 21.5 mV: vcm1 0.3785 V
xru8 vcm1 vrefn vss rppd w=4u l=8.495u     ; 2 u with xru7
xru9 vrefn l5 vss rppd w=4u l=12.002u     ; u'
xru10 l5 l6 vss rppd w=4u l=12.002u       ; u'
xru11 l6 l7 vss rppd w=4u l=12.002u       ; u'
xru12 l7 vthn vss rppd w=4u l=12.002u     ; u'
xrd vthn d200 vss rppd w=2u l=36.057u      ; 99.3 mV

* vdref string: 20 mV steps from 0.20 to 0.10 V; vdref is the 0.14 V tap, and moving it is one node name
xrd1 d200 d180 vss rppd w=4u l=14.341u
xrd2 d180 d160 vss rppd w=4u l=14.341u
xrd3 d160 vdref vss rppd w=4u l=14.341u
xrd4 vdref d120 vss rppd w=4u l=14.341u
xrd5 d120 d100 vss rppd w=4u l=14.341u
xrb d100 vss vss rppd w=2u l=36.318u       ; 100 mV

* tap decoupling, MIM: 0.5 pF on the gate-load outputs, 0.25 pF on each differential tap (takes the
* switches' charge; small, so the common mode of a kick dies in ~100 ns)
xcd1 vref vss cap_cmim w=18.3u l=18.3u
xcd2 vcm1 vss cap_cmim w=18.3u l=18.3u
xcd3 vcm2 vss cap_cmim w=18.3u l=18.3u
xcd4 vrefp vss cap_cmim w=12.9u l=12.9u
xcd5 vrefn vss cap_cmim w=12.9u l=12.9u
xcd6 vthp vss cap_cmim w=12.9u l=12.9u
xcd7 vthn vss cap_cmim w=12.9u l=12.9u
xcd8 vdref vss cap_cmim w=18.3u l=18.3u

* ---- Start-up. With the reference forced into iref the mirrors have a single operating point (gn follows
* iref from t = 0; the NMOS copy then pulls pc and pg down until the PMOS side conducts), so nothing can
* stall; this only speeds the PMOS bus on a fast supply edge: st is lifted by the edge through xcs and held
* at vss by xsd once gn is up; while st is high, xst pulls pc down. Static current: none (st = 0).
xcs vdd st cap_cmim w=10u l=10u
xsd st gn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst pc st vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Wire estimates
cwgn gn vss 10f
cwir iref vss 10f
cwpg pg vss 30f
cwpc pc vss 30f
cwst st vss 2f
cwo1 ib_csa vss 5f
cwo2 ib_servo vss 5f
cwo3 ib_shaper vss 5f
cwo4 ib_replica vss 5f
cwo5 ib_dac vss 5f
cwo6 ib_cmp vss 5f
cwo7 vdref vss 20f
.ends bias
