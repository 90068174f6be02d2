* transistor lines outside any subcircuit
X1 a g vss vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=4u l=1u pre_layout=0
