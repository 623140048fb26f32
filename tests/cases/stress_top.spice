* Two-level netlist with hv and lv devices and a continued line
.subckt leaf_a vdd vss g d
XM1 d g vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XM2 d g vdd vdd sg13_hv_pmos
+ w=20u l=1u ng=2 m=1
XSW d g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 d vss vss rppd w=1u l=2u m=1 b=0
.ends
.subckt leaf_b vdd vss g
XMA g g vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
xinner vdd vss g n leaf_a
.ends
.subckt top vdd vss g
xone vdd vss g d leaf_a
xtwo vdd vss g leaf_b
.ends
