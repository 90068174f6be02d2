* Charge-sensitive amplifier with pole-zero copies (hand-written; the 32 Cz units are typed out)
.subckt csa vdd vss in out vg pzp pzn vref ib
xamp vdd vss in out ib csa_amp
xfeedback vdd vss in out vg pzp pzn vref csa_feedback
.ends csa

* Amplifier, its bias and the floor current. The CSA is split in two halves so that the loop bench
* can break the feedback loop between them.
.subckt csa_amp vdd vss in out ib

* Bias from the 10 uA on ib
xmb1 ib ib vss vss sg13_lv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmb2 vbp ib vss vss sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpb vbp vbp vdd vdd sg13_lv_pmos w=52.2u l=2u ng=6 as=12.53p ad=9.918p ps=72.48u pd=54.48u      ; 6 of Mp1's fingers
xmb4 vba ib vss vss sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpa vba vba vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; one of Mp1a's fingers
xmpc1 vbc vba vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbc vbc vbc vss vss sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; strong inversion: Mn1 and Mn4 get ~0.25 V
xmb3 vbp2 ib vss vss sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmpc vbp2 vbp2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; Mp1 at 0.14 to 0.19 V, ceiling ~0.8 V at 1.08 V
xcbp2 vdd vbp2 cap_cmim w=25.8u l=25.8u                                                          ; 1 pF against Cgd coupling from out

* Bias noise filters
* The mirror ratios (26 for Mp1a, 14 for Mp1) multiply the noise of the small bias diodes, which
* added ~250 e to the ENC. Long MOS resistors into MIM put the corners near 10 kHz.
xra1 vba vdd vba1 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xra2 vba1 vdd vba2 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xra3 vba2 vdd vbaf vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xca vdd vbaf cap_cmim w=51.6u l=51.6u                                                            ; 4 pF
xrp1 vbp vss vbp1 vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrp2 vbp1 vss vbpf vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcp vdd vbpf cap_cmim w=36.5u l=36.5u                                                            ; 2 pF
xrc1 vbc vdd vbc1 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrc2 vbc1 vdd vbc2 vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrc3 vbc2 vdd vbcf vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcc vbcf vss cap_cmim w=51.6u l=51.6u                                                            ; 4 pF

* Input stage
* Mp1a feeds most of the input current into n1, where it has 0.8 V of headroom. The cascode and the
* fold then carry only ~75 uA, so Mp1 and Mp2 sit in weak inversion and the output reaches 0.78 V
* at 1.08 V and 0 C with A0 >= 70 dB (at 85 C the top of the swing falls to ~64 dB).
xmn1 n1 in vss vss sg13_lv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u            ; ~185 uA, gm ~4 mS, 100 um2 for 1/f, Cin ~1 pF
xmp1a n1 vbaf vdd vdd sg13_lv_pmos w=52u l=2u ng=26 as=10.48p ad=9.88p ps=66.48u pd=61.88u        ; ~130 uA, strong inversion for low gm (noise)
xmn1c x vbcf n1 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u           ; ~45 uA

* Folding source and output branch
xmp1 x vbpf vdd vdd sg13_lv_pmos w=730.8u l=2u ng=84 as=141.5p ad=138.9p ps=780.7u pd=762.7u      ; ~75 uA, wide for a low saturation voltage
xmp2 out vbp2 x vdd sg13_lv_pmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u          ; 30 uA, weak inversion
xmn3 out vbcf nc vss sg13_lv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xmn4 nc ib vss vss sg13_lv_nmos w=30u l=4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u               ; 30 uA, 3 x ib

* Floor current I0 from in
* 1 uA, then 1/50 in a PMOS and 1/50 in an NMOS mirror. Each ratio is 10 unit fingers against 5
* units in series, all 1 um x 4 um, so it holds in weak inversion at every corner (0.34 to 0.45 nA).
xm0a p0 ib vss vss sg13_lv_nmos w=1.12u l=4u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u          ; 1.12 um trims the 0 C, ss end above 0.3 nA
xp0d p0 p0 vdd vdd sg13_lv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xp0o1 p1 p0 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0o2 p2 p0 p1 vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0o3 p3 p0 p2 vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0o4 p4 p0 p3 vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp0o5 n0 p0 p4 vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn0d n0 n0 vss vss sg13_lv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xn0o1 in n0 s4 vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn0o2 s4 n0 s3 vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn0o3 s3 n0 s2 vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn0o4 s2 n0 s1 vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn0o5 s1 n0 vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire estimates
cwin in vss 30f
cwout out vss 20f
cwx x vss 20f
cwn1 n1 vss 15f
cwnc nc vss 10f
.ends csa_amp

* Feedback capacitor, reset device and pole-zero copies
.subckt csa_feedback vdd vss in out vg pzp pzn vref

* Feedback and reset
xcf out in cap_cmim w=11.5u l=11.5u                                                              ; 200 fF: 40 fC gives 200 mV
xmf in vg out vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u               ; vg 0.15 to 0.27 V over corners and leakage

* Pole-zero copies
* Mz is 32 fingers of Mf's own geometry; Cz is 32 units of Cf's, so both ratios hold to the edges.
xmz pzp vg out vdd sg13_lv_pmos w=64u l=10u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xmzd pzn vg vref vdd sg13_lv_pmos w=64u l=10u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xcz01 out pzp cap_cmim w=11.5u l=11.5u
xcz02 out pzp cap_cmim w=11.5u l=11.5u
xcz03 out pzp cap_cmim w=11.5u l=11.5u
xcz04 out pzp cap_cmim w=11.5u l=11.5u
xcz05 out pzp cap_cmim w=11.5u l=11.5u
xcz06 out pzp cap_cmim w=11.5u l=11.5u
xcz07 out pzp cap_cmim w=11.5u l=11.5u
xcz08 out pzp cap_cmim w=11.5u l=11.5u
xcz09 out pzp cap_cmim w=11.5u l=11.5u
xcz10 out pzp cap_cmim w=11.5u l=11.5u
xcz11 out pzp cap_cmim w=11.5u l=11.5u
xcz12 out pzp cap_cmim w=11.5u l=11.5u
xcz13 out pzp cap_cmim w=11.5u l=11.5u
xcz14 out pzp cap_cmim w=11.5u l=11.5u
xcz15 out pzp cap_cmim w=11.5u l=11.5u
xcz16 out pzp cap_cmim w=11.5u l=11.5u
xcz17 out pzp cap_cmim w=11.5u l=11.5u
xcz18 out pzp cap_cmim w=11.5u l=11.5u
xcz19 out pzp cap_cmim w=11.5u l=11.5u
xcz20 out pzp cap_cmim w=11.5u l=11.5u
xcz21 out pzp cap_cmim w=11.5u l=11.5u
xcz22 out pzp cap_cmim w=11.5u l=11.5u
xcz23 out pzp cap_cmim w=11.5u l=11.5u
xcz24 out pzp cap_cmim w=11.5u l=11.5u
xcz25 out pzp cap_cmim w=11.5u l=11.5u
xcz26 out pzp cap_cmim w=11.5u l=11.5u
xcz27 out pzp cap_cmim w=11.5u l=11.5u
xcz28 out pzp cap_cmim w=11.5u l=11.5u
xcz29 out pzp cap_cmim w=11.5u l=11.5u
xcz30 out pzp cap_cmim w=11.5u l=11.5u
xcz31 out pzp cap_cmim w=11.5u l=11.5u
xcz32 out pzp cap_cmim w=11.5u l=11.5u

* Wire estimates
cwvg vg vss 20f
cwpzp pzp vss 20f
cwpzn pzn vss 20f
.ends csa_feedback
