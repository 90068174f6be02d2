* a transistor line whose drain area is no number
.subckt bad vdd vss a g
X1 a g vss vss sg13_lv_nmos ad=1q pd=3u as=1p ps=3u w=1u l=1u pre_layout=0
.ends bad
