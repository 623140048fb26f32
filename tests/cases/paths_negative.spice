* negative resistor value
.subckt negative a b
R1 a n1 10
R2 n1 b -5
.ends negative
