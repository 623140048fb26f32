v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 mudgm_hv_core.sch    beta-multiplier core on hv devices
--------------------------------------------------------------} 0 -1100 0 0 0.4 0.4 {}
T {1:1 mirror 120u/3u in 10 um fingers, the unit
of every output PMOS. gm/Id 9.1 at tt, and its
Vsd of 0.36 to 0.53 V clears the 0.25 V knee} 920 -780 0 0 0.3 0.3 {}
T {Cascodes 120u/0.5u at gm/Id 18, so MPC2 keeps
a knee below its 0.22 V at fast, where Vsg(MP2)
falls to 0.74 V. The MP2 diode closes through MPC2.} 920 -660 0 0 0.3 0.3 {}
T {MNC1 is a quarter of MN1 and lifts vn,
so MN2 sees about the Vds of MN1} 0 -540 0 0 0.3 0.3 {}
T {MNC2 as MN1. It holds node c near
vn - Vgs, so MN2 does not see vdd} 920 -540 0 0 0.3 0.3 {}
T {K = 4, four separate MN1 units. 160u/1u puts MN1
at gm/Id 21 at tt (16 at fast), the weak end of
moderate inversion, so the current follows T
close to the weak-inversion law} 940 -300 0 0 0.3 0.3 {}
T {Rs, 56 rppd units of 5u x 0.6u
(about 45 ohm each), 41 base units with
trim segments of 1, 2, 4 and 8 among them,
in the order of the drawn ring. Every node
of Rs sits within 60 mV of vss.} 1500 -700 0 0 0.3 0.3 {}
T {lv switches driven straight from TRIM at VDDL
levels. Each shorts its segment while its bit
is high. Ron is 3.1 ohm at slow with TRIM at
1.08 V, under a tenth of one unit.} 2200 -40 0 0 0.3 0.3 {}

C {iopin.sym} 260 -980 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 -950 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -980 0 0 {name=p3 lab=trim0}
C {ipin.sym} 100 -950 0 0 {name=p4 lab=trim1}
C {ipin.sym} 100 -920 0 0 {name=p5 lab=trim2}
C {ipin.sym} 100 -890 0 0 {name=p6 lab=trim3}
C {ipin.sym} 100 -860 0 0 {name=p7 lab=vcp}
C {opin.sym} 260 -920 0 0 {name=p8 lab=vp}
C {opin.sym} 260 -890 0 0 {name=p9 lab=vn}
C {ipin.sym} 100 -830 0 0 {name=p10 lab=awake}
C {ipin.sym} 100 -800 0 0 {name=p11 lab=sleep}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -720 0 0 {name=MP1 l=3u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -750 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 380 -720 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 420 -690 0 1 {name=l3 lab=a}
C {lab_pin.sym} 420 -720 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -720 0 0 {name=MP2 l=3u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -750 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 680 -720 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 720 -690 0 1 {name=l7 lab=b}
C {lab_pin.sym} 720 -720 0 1 {name=l8 lab=vdd}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MPC1 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l9 lab=a}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=vcp}
C {lab_pin.sym} 420 -570 0 1 {name=l11 lab=vn}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -600 0 0 {name=MPC2 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l13 lab=b}
C {lab_pin.sym} 680 -600 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 720 -570 0 1 {name=l15 lab=vp}
C {lab_pin.sym} 720 -600 0 1 {name=l16 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -480 0 0 {name=MNC1 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l17 lab=vn}
C {lab_pin.sym} 380 -480 0 0 {name=l18 lab=vn}
C {lab_pin.sym} 420 -450 0 1 {name=l19 lab=g}
C {lab_pin.sym} 420 -480 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -360 0 0 {name=MN1 l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l21 lab=g}
C {lab_pin.sym} 380 -360 0 0 {name=l22 lab=g}
C {lab_pin.sym} 420 -330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 -360 0 1 {name=l24 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 -480 0 0 {name=MNC2 l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l25 lab=vp}
C {lab_pin.sym} 680 -480 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 720 -450 0 1 {name=l27 lab=c}
C {lab_pin.sym} 720 -480 0 1 {name=l28 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 -360 0 0 {name=MN2A l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l29 lab=c}
C {lab_pin.sym} 680 -360 0 0 {name=l30 lab=g}
C {lab_pin.sym} 720 -330 0 1 {name=l31 lab=s}
C {lab_pin.sym} 720 -360 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -360 0 0 {name=MN2B l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -390 0 1 {name=l33 lab=c}
C {lab_pin.sym} 920 -360 0 0 {name=l34 lab=g}
C {lab_pin.sym} 960 -330 0 1 {name=l35 lab=s}
C {lab_pin.sym} 960 -360 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -360 0 0 {name=MN2C l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -390 0 1 {name=l37 lab=c}
C {lab_pin.sym} 1160 -360 0 0 {name=l38 lab=g}
C {lab_pin.sym} 1200 -330 0 1 {name=l39 lab=s}
C {lab_pin.sym} 1200 -360 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -360 0 0 {name=MN2D l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -390 0 1 {name=l41 lab=c}
C {lab_pin.sym} 1400 -360 0 0 {name=l42 lab=g}
C {lab_pin.sym} 1440 -330 0 1 {name=l43 lab=s}
C {lab_pin.sym} 1440 -360 0 1 {name=l44 lab=vss}

C {sg13g2_pr/rppd.sym} 1700 -340 0 0 {name=RA[15:0] w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -370 0 0 {name=l45 lab=s,ra[14:0]}
C {lab_pin.sym} 1700 -310 0 0 {name=l46 lab=ra[14:0],r1h}
C {sg13g2_pr/rppd.sym} 1700 -220 0 0 {name=R1 w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -250 0 0 {name=l47 lab=r1h}
C {lab_pin.sym} 1700 -190 0 0 {name=l48 lab=r1l}
C {sg13g2_pr/rppd.sym} 1700 -100 0 0 {name=RB[4:0] w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -130 0 0 {name=l49 lab=r1l,rb[3:0]}
C {lab_pin.sym} 1700 -70 0 0 {name=l50 lab=rb[3:0],r2h}
C {sg13g2_pr/rppd.sym} 1700 20 0 0 {name=R2[1:0] w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -10 0 0 {name=l51 lab=r2h,q2}
C {lab_pin.sym} 1700 50 0 0 {name=l52 lab=q2,r2l}
C {sg13g2_pr/rppd.sym} 1700 140 0 0 {name=RC[3:0] w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 110 0 0 {name=l53 lab=r2l,rc[2:0]}
C {lab_pin.sym} 1700 170 0 0 {name=l54 lab=rc[2:0],r4h}
C {sg13g2_pr/rppd.sym} 1700 260 0 0 {name=R4[3:0] w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 230 0 0 {name=l55 lab=r4h,q4[2:0]}
C {lab_pin.sym} 1700 290 0 0 {name=l56 lab=q4[2:0],r4l}
C {sg13g2_pr/rppd.sym} 1700 380 0 0 {name=RD[1:0] w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 350 0 0 {name=l57 lab=r4l,rd}
C {lab_pin.sym} 1700 410 0 0 {name=l58 lab=rd,r8h}
C {sg13g2_pr/rppd.sym} 1700 500 0 0 {name=R8[7:0] w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 470 0 0 {name=l59 lab=r8h,q8[6:0]}
C {lab_pin.sym} 1700 530 0 0 {name=l60 lab=q8[6:0],r8l}
C {sg13g2_pr/rppd.sym} 1700 620 0 0 {name=RE[13:0] w=5u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 590 0 0 {name=l61 lab=r8l,re[12:0]}
C {lab_pin.sym} 1700 650 0 0 {name=l62 lab=re[12:0],vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -220 0 0 {name=SW0 l=0.13u w=240u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 1 {name=l63 lab=r1h}
C {lab_pin.sym} 1980 -220 0 0 {name=l64 lab=trim0}
C {lab_pin.sym} 2020 -190 0 1 {name=l65 lab=r1l}
C {lab_pin.sym} 2020 -220 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 20 0 0 {name=SW1 l=0.13u w=240u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -10 0 1 {name=l67 lab=r2h}
C {lab_pin.sym} 1980 20 0 0 {name=l68 lab=trim1}
C {lab_pin.sym} 2020 50 0 1 {name=l69 lab=r2l}
C {lab_pin.sym} 2020 20 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=SW2 l=0.13u w=240u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l71 lab=r4h}
C {lab_pin.sym} 1980 260 0 0 {name=l72 lab=trim2}
C {lab_pin.sym} 2020 290 0 1 {name=l73 lab=r4l}
C {lab_pin.sym} 2020 260 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=SW3 l=0.13u w=240u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l75 lab=r8h}
C {lab_pin.sym} 1980 500 0 0 {name=l76 lab=trim3}
C {lab_pin.sym} 2020 530 0 1 {name=l77 lab=r8l}
C {lab_pin.sym} 2020 500 0 1 {name=l78 lab=vss}

T {Power-down parks at minimum length. At ss, 2.97 V and
110 C the core carries about 24 uA, and the loop holds
itself on unless a park takes a fifth of it. MPDVP takes
170 uA from vp at 0.77 V, MPDVN 300 uA from vn at 1.3 V
and MPDG 200 uA from g at 0.55 V, seven times or more} 2200 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -800 0 0 {name=MPDVP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -830 0 1 {name=lmpdvpd lab=vdd}
C {lab_pin.sym} 2220 -800 0 0 {name=lmpdvpg lab=awake}
C {lab_pin.sym} 2260 -770 0 1 {name=lmpdvps lab=vp}
C {lab_pin.sym} 2260 -800 0 1 {name=lmpdvpb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -680 0 0 {name=MPDVN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -710 0 1 {name=lmpdvnd lab=vn}
C {lab_pin.sym} 2220 -680 0 0 {name=lmpdvng lab=sleep}
C {lab_pin.sym} 2260 -650 0 1 {name=lmpdvns lab=vss}
C {lab_pin.sym} 2260 -680 0 1 {name=lmpdvnb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -560 0 0 {name=MPDG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -590 0 1 {name=lmpdgd lab=g}
C {lab_pin.sym} 2220 -560 0 0 {name=lmpdgg lab=sleep}
C {lab_pin.sym} 2260 -530 0 1 {name=lmpdgs lab=vss}
C {lab_pin.sym} 2260 -560 0 1 {name=lmpdgb lab=vss}
