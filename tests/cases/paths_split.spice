* two separate pieces, a to n1 and b to n2
.subckt split a b
R1 a n1 10
R2 b n2 10
.ends split
