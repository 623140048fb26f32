* resistor value with trailing text
.subckt garbled a b
R1 a n1 10
R2 n1 b 10x
.ends garbled
