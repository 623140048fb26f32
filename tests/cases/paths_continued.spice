* the parallel case with its lines split by continuation
.subckt continued
+ a b
R1 a
+ n1 10
* a comment between a line and its continuation
R2 n1 b
* another one
+ 20
R3 a b
+
+ 60
X1 a
+ n1 b rppd l=0.73u
+ w=5u postsim=1
.ends continued
