* two parallel PMOS fingers, one written over a continuation line
.subckt cont vdd vss a g
X1 a g vdd vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u
+ w=2u l=2u pre_layout=0
X2 vdd g a vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=2u l=2u pre_layout=0
.ends cont
