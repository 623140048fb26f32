* an inductor the reader does not know
.subckt unparsed a b
R1 a n1 10
L1 n1 b 1n
.ends unparsed
