* Baseline servo: slow PMOS-input OTA integrating on the reset gates
.subckt servo vdd vss out vref vg ib

* Bias from the 1 uA on ib: 100 nA, then a 10 nA tail
xsd ib ib vss vss sg13_lv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xsn1 sp ib vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspd sp sp vdd vdd sg13_lv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
xstail cs sp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Input pair
* One finger in eight reaches the output and the rest is dumped, which cuts gm to ~20 nS. With
* ~4 pF on vg the crossover is 0.5 to 1 kHz, a tenth of the reset pole at 0 C, so each pulse's
* correction reaches node 1 as a small, slow tail. PMOS input: out and vref sit at 0.58 V.
xsa1 vg out cs cs sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsa2 vss out cs cs sg13_lv_pmos w=35u l=2u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u
xsb1 md vref cs cs sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsb2 vss vref cs cs sg13_lv_pmos w=35u l=2u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u

* Mirror load
* Long and narrow so that its gate stays near 0.1 V at 85 C with 0.6 nA; shorter devices left the
* diode out of saturation and an 11 mV offset at ss, 85 C.
xsm1 md md vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsm2 vg md vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Integrating capacitor
xcint vg vss cap_cmim w=40u l=40u                                                                ; 2.4 pF, plus ~2 pF of reset gates

* Wire estimates
cwcs cs vss 10f
cwmd md vss 5f
.ends servo
