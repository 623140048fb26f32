* made-up flat top: two leaves and routing between them
.subckt top vdd vss vp vn
Cw0 vp vdd 12f
Cw1 vp vss 4f
Cw2 vp xcore_s 1.5f
Cw3 vn__1 vss 9f
Cw4 vn__2 vdd 0.5f
Cw5 vn__1 vn__2 3f
Cw6 xcore_s vss 7f
Rw0 vn__1 vn__2 2
xm1 vp vn vss vss sg13_lv_nmos w=1u l=1u
.ends
