* a subcircuit of resistors and capacitors only
.subckt passive a b
X1 a b 0 rppd l=81u w=0.5u
Cw0 a b 1f
.ends passive
