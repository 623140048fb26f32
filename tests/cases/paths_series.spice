* series chain of 10, 20 and 30 ohm from a to b
.subckt series a b
R1 a n1 10
R2 n1 n2 20
R3 n2 b 30
.ends series
