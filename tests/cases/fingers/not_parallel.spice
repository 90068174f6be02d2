* four devices that share a drain but are not parallel: another gate, another finger width, another
* length, another bulk
.subckt four vdd vss a b g h
X1 a g b vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=1u pre_layout=0
X2 a h b vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=1u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=2u pre_layout=0
X5 a g b vdd sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=1u pre_layout=0
.ends four
