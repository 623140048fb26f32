* made-up leaf: filter
.subckt filter vdd vss vp vpf
C0 vp vdd 4f
C1 vp vss 1f
C2 vpf vdd 40f
.ends
