* a transistor that is already several fingers
.subckt bad vdd vss a g
X1 a g vss vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=1u ng=2 pre_layout=0
.ends bad
