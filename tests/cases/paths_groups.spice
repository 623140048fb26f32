* a1 and a2 to m by 10 ohm each, m to b1 by 10 ohm and to b2 by 30 ohm
* 1 ohm between a1 and a2 and a branch to a far node that carries no current
.subckt groups a1 a2 b1 b2
R1 a1 m 10
R2 a2 m 10
R3 m b1 10
R4 m b2 30
R5 a1 a2 1
R6 b1 far 100
R7 other1 other2 5
.ends groups
