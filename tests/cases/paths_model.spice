* device of a model the reader does not know
.subckt model a b vss
R1 a b 10
X1 a b vss rhigh l=1u w=1u
.ends model
