* unbalanced Wheatstone bridge from a to b, 5 ohm across c and d
.subckt bridge a b
R1 a c 1
R2 a d 2
R3 c b 3
R4 d b 4
R5 c d 5
.ends bridge
