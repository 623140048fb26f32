* zero resistor value
.subckt zero a b
R1 a n1 10
R2 n1 b 0
.ends zero
