* two rppd units meeting at tap r8, a switch pair on r8, a dummy unit on vss
* a unit from s to vss, and a diode-connected pair on vss with two decoys
.subckt tap vss trim3 r8 r4 g c s
X1 r8__a_1_1t0 mid vss__label1xt0 rppd l=0.73u w=5u postsim=1
X2 top r8__a_1_1t1 vss__label1xt1 rppd l=0.73u w=5u postsim=1
X3 vss__label1xt2 vss__label1xt3 vss__label1xt4 rppd l=0.73u w=5u postsim=1
X4 r8__a_1_1t2 trim3__label2xt0 r4 vss__label1xt5 sg13_lv_nmos w=10u l=0.13u
+ pre_layout=0
X5 r4 trim3__label2xt1 r8__a_1_1t3 vss__label1xt6 sg13_lv_nmos w=10u l=0.13u
+ pre_layout=0
X6 g__a_5_5t0 g__a_5_5t1 vss__label1xt7 vss sg13_lv_nmos w=10u l=2u
X7 vss__label1xt8 g__a_5_5t2 g__a_5_5t3 vss sg13_lv_nmos w=10u l=2u
X8 c g__a_5_5t4 vss__label1xt9 vss sg13_lv_nmos w=10u l=2u
X9 r8__a_1_1t4 trim2 vss__label1xt10 vss sg13_lv_nmos w=10u l=0.13u
X10 s__a_9_9t0 vss__label1xt11 vss__label1xt12 rppd l=0.73u w=5u postsim=1
R1 r8__a_1_1t0 r8__a_1_1n0 10
R2 r8__a_1_1t1 r8__a_1_1n0 10
R3 r8__a_1_1n0 r8__a_1_1t2 20
R4 r8__a_1_1n0 r8__a_1_1t3 30
R5 r8__a_1_1n0 r8__a_1_1t4 40
R6 vss__label1xt0 vss__label1xt7 2
R7 vss__label1xt7 vss__label1xt8 4
R8 vss__label1xt11 vss__label1xt0 3
C1 r8__a_1_1n0 vss 1.5e-15
.ends tap
