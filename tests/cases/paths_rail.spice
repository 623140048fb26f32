* two mirror sources on a rail band meeting the port node, a MIM across the rail
.subckt rail vss vdd vcp g n0 n1
X1 n0 g vss__label1xt0 vss sg13_lv_nmos w=12u l=4u
X2 n1 g vss__label1xt1 vss sg13_lv_nmos w=12u l=4u
X3 vcp vdd cap_cmim l=42u w=42u
R1 vss__label1xt0 vss__label1xn0 2
R2 vss__label1xt1 vss__label1xn0 3
R3 vss__label1xn0 vss 5
.ends rail
