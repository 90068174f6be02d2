* a netlist without the shaper subcircuit
.subckt other vdd vss a b
r1 a b 1k
.ends other
