* made-up leaf with no capacitor
.subckt filter vdd vss vp
R0 vp vdd 4
.ends
