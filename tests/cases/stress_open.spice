* A subcircuit without its .ends
.subckt top vdd vss g
XM1 g g vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
