* made-up leaf with a garbled capacitor value
.subckt filter vdd vss vp
C0 vp vdd 4ff
.ends
