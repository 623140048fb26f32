* made-up leaf with a capacitor short of its value
.subckt filter vdd vss vp
C0 vp vdd
.ends
