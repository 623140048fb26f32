* made-up leaf with a negative capacitor
.subckt filter vdd vss vp
C0 vp vdd -4f
.ends
