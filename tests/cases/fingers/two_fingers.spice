* two fingers of one device, the second drawn the other way round (drain on b), and a wiring capacitor
.subckt pair vdd vss a b g
X1 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=4u l=1u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=5p pd=11u as=7p ps=13u w=4u l=1u pre_layout=0
X3 a b vss rppd l=81u w=0.5u
Cw0 a vss 1.5f
Rfloat0 net_1 0 1e15
.ends pair
