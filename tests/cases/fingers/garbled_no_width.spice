* a transistor line without its width
.subckt bad vdd vss a g
X1 a g vss vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u l=1u pre_layout=0
.ends bad
