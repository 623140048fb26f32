* 10 and 20 ohm in series, in parallel with 60 ohm, from a to b
.subckt parallel a b
R1 a n1 10
R2 n1 b 20
R3 a b 60
C1 a b 1f
.ends parallel
