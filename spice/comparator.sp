* Replica comparator: sampled input, static PMOS preamp, PMOS-input StrongARM and SR latch
.subckt comparator vdd vss inp inn vcm sample clk outp outn ib

* --- sampling input: gp, gn follow inp, inn while sample is high, and are held at vcm otherwise.
* The preamp's 0.32 pF a side (0.04 pF on a side cut off at |diff| >= 0.2 V) stays off the replica's Cr
* while Cr integrates; at sample it shares charge with Cr, which scales the held difference by ~0.94 and
* keeps its sign.
xmsi sampleb sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
xmsj sampleb sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xms1n gp sample inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ~10 k with its PMOS: 3 ns into 0.32 pF; ~1 fF on Cr
xms1p gp sampleb inp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ transmission gate
xms2n gn sample inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xms1n
xms2p gn sampleb inn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xms1p
xmh1n gp sampleb vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ zero difference between samples
xmh1p gp sample vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ transmission gate
xmh2n gn sampleb vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xmh1n
xmh2p gn sample vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xmh1p

* --- bias: ib into an NMOS diode, ~1.2 uA into a PMOS diode, 3 uA PMOS tail
xmb0 ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ ib diode 1 uA, long for mirror accuracy
xmb1 pb ib vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA to the PMOS diode
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS diode, unit 4u/2u
xmpt cs pb vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail 2.5 x unit: 3 uA (the NMOS mirror gives the diode 1.2 uA)

* --- preamp: PMOS pair, bulk at its common source (own n-well: no body effect, keeps the
* tail saturated at 1.08 V with a 0.5 V input CM), rppd loads to vss
xmp1 an gp cs cs sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 64 um^2: 0.39 mV pair sigma; 1.5 uA weak inversion, gm ~40 uS
xmp2 ap gn cs cs sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ matches xmp1
* neutralisation: with Cn ~ Cgd the differential Miller capacitance Cgd (1 + A) + Cn (1 - A)
* becomes ~2 Cgd whatever the gain (input 0.46 -> 0.31 pF at balance)
xcn1 gp ap cap_cmim w=3.2u l=3.2u $ 15 fF ~ Cgd of xmp1 (13 fF measured)
xcn2 gn an cap_cmim w=3.2u l=3.2u $ matches xcn1
* loads: the whole tail into one side (0.6 V) keeps the on device saturated down to a 0.35 V
* gate; with 300 k it went into triode there and loaded its input with ~1 pF
xrl1 an vss vss rppd w=0.5u l=350u $ 180 k: I R = 0.27 V at balance, gain ~7 (I R / n Ut)
xrl2 ap vss vss rppd w=0.5u l=350u $ matches xrl1
xcf1 an vss cap_cmim w=5.8u l=5.8u $ 50 fF: tau ~9 ns, limits noise bandwidth, absorbs the latch's kickback
xcf2 ap vss cap_cmim w=5.8u l=5.8u $ matches xcf1
* an falls (ap rises) when gp > gn

* --- strobe complement
xmci clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xmcp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inverter, drives tail and resets

* --- StrongARM, PMOS input (the complement of the usual NMOS one): resets to vss while clk is low
xml0 tl clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ clocked tail
xml1 p1 an tl vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 4 um^2: 1.6 mV pair sigma, /7 at the input
xml2 p2 ap tl vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matches xml1
xml3 oa ob p1 vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross-coupled PMOS, 0.5 um^2 (offset)
xml4 ob oa p2 vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross-coupled PMOS
xml5 oa ob vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cross-coupled NMOS, 0.5 um^2 (offset)
xml6 ob oa vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cross-coupled NMOS
xmr1 oa clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
xmr2 ob clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
xmr3 p1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset (no memory on the inner nodes)
xmr4 p2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
* oa rises when an < ap, i.e. when inp > inn

* --- inverters: equal loads on oa and ob, sharp set/reset edges (active low)
xmsn sb oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
xmsp sb oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter
xmrn rb ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
xmrp rb ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter

* --- SR latch of two NANDs: q = nand(sb, qb), qb = nand(rb, q); sb = rb = 1 while reset holds it
xmq1 q sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand q
xmq2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand q
xmq3 q sb nq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand q, series
xmq4 nq qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand q, series
xmb1q qb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand qb
xmb2q qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand qb
xmb3q qb rb nqb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand qb, series
xmb4q nqb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand qb, series

* --- output inverters: outp = not qb, outn = not q (equal loads on the latch)
xmon1 outp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output, drives a kit buffer and wire
xmop1 outp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output
xmon2 outn q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output
xmop2 outn q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output

* --- wire estimates
cwin1 inp vss 2f $ wire estimate: input from the replica
cwin2 inn vss 2f $ wire estimate
cwgp gp vss 3f $ wire estimate
cwgn gn vss 3f $ wire estimate
cwsm sampleb vss 2f $ wire estimate
cwcs cs vss 3f $ wire estimate
cwan an vss 3f $ wire estimate
cwap ap vss 3f $ wire estimate
cwck clkb vss 3f $ wire estimate
cwtl tl vss 2f $ wire estimate
cwp1 p1 vss 1f $ wire estimate
cwp2 p2 vss 1f $ wire estimate
cwoa oa vss 2f $ wire estimate
cwob ob vss 2f $ wire estimate
cwsb sb vss 1f $ wire estimate
cwrb rb vss 1f $ wire estimate
cwq q vss 2f $ wire estimate
cwqb qb vss 2f $ wire estimate
cwo1 outp vss 5f $ wire estimate
cwo2 outn vss 5f $ wire estimate
cwpb pb vss 2f $ wire estimate
cwib ib vss 2f $ wire estimate
.ends comparator
