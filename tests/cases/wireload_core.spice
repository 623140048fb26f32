* made-up leaf: core
.subckt core vdd vss vp vn
C0 vp vdd 3f
C1 vp s 1.0f
C2 vn vss 2f
C3 s vss 7f
.ends
