* series chain written with scale suffixes, 8012.5 ohm from a to b
.subckt suffix a b
R1 a n1 1k
R2 n1 n2 2.5K
R3 n2 n3 500m
R4 n3 n4 1.5e3
R5 n4 n5 0.002Meg
R6 n5 n6 2000000u
R7 n6 n7 0.000001g
R8 n7 b 010
.ends suffix
