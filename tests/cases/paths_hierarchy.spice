* hierarchical netlist with two subcircuits
.subckt leaf a b
R1 a b 10
.ends leaf

.subckt top a b
Xleaf a b leaf
.ends top
