* the same two fingers listed the other way round
.subckt pair vdd vss a b g
X2 b g a vss sg13_lv_nmos ad=5p pd=11u as=7p ps=13u w=4u l=1u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=4u l=1u pre_layout=0
.ends pair
