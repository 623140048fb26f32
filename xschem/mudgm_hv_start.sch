v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 mudgm_hv_start.sch    start-up and PD level shifter of mudgm_hv
--------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}

C {iopin.sym} 260 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 -850 0 0 {name=p2 lab=vddl}
C {iopin.sym} 260 -820 0 0 {name=p3 lab=vss}
C {ipin.sym} 100 -880 0 0 {name=p4 lab=vp}
C {opin.sym} 260 -790 0 0 {name=p5 lab=vcp}
C {opin.sym} 260 -760 0 0 {name=p6 lab=vn}
C {ipin.sym} 100 -850 0 0 {name=p7 lab=pd}
C {opin.sym} 260 -730 0 0 {name=p8 lab=awake}
C {opin.sym} 260 -700 0 0 {name=p9 lab=sleep}

T {Sense copy at a quarter of the core
current. MSP is a quarter of MP1 (120u/3u)
and MSPC a quarter of MPC1 (120u/0.5u), so
the copy sits at the core's own Vsd. At ff,
0 C, 3.63 V and code 0, with wcs resistors
and the loop running, it carries 5.3 times
the chain's current (make crossings)} 40 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -640 0 0 {name=MSP l=3u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 580 -640 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 620 -610 0 1 {name=l3 lab=c}
C {lab_pin.sym} 620 -640 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -520 0 0 {name=MSPC l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -550 0 1 {name=l5 lab=c}
C {lab_pin.sym} 580 -520 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 620 -490 0 1 {name=l7 lab=sense}
C {lab_pin.sym} 620 -520 0 1 {name=l8 lab=vdd}

T {Weak pull-down, 24 devices of 0.3u/10u in
series, the longest that the hv model covers.
Its gates sit at VDDH, two to three times the
lv chain's overdrive, so eight such devices
drew 1.1 to 1.5 uA and these 24 draw 0.34 to
0.46 uA. Only MSD1 takes awake. With every
gate on awake, the channel charge trapped
when PD rose pulled d1 to -0.65 V, 4.3 V
below sense at fast} 40 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=MSD1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=ld1 lab=sense}
C {lab_pin.sym} 580 -400 0 0 {name=ld2 lab=awake}
C {lab_pin.sym} 620 -370 0 1 {name=ld3 lab=d1}
C {lab_pin.sym} 620 -400 0 1 {name=ld4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -280 0 0 {name=MSD2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=ld5 lab=d1}
C {lab_pin.sym} 580 -280 0 0 {name=ld6 lab=vdd}
C {lab_pin.sym} 620 -250 0 1 {name=ld7 lab=d2}
C {lab_pin.sym} 620 -280 0 1 {name=ld8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MSD3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=ld9 lab=d2}
C {lab_pin.sym} 580 -160 0 0 {name=ld10 lab=vdd}
C {lab_pin.sym} 620 -130 0 1 {name=ld11 lab=d3}
C {lab_pin.sym} 620 -160 0 1 {name=ld12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MSD4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=ld13 lab=d3}
C {lab_pin.sym} 580 -40 0 0 {name=ld14 lab=vdd}
C {lab_pin.sym} 620 -10 0 1 {name=ld15 lab=d4}
C {lab_pin.sym} 620 -40 0 1 {name=ld16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=MSD5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=ld17 lab=d4}
C {lab_pin.sym} 580 80 0 0 {name=ld18 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=ld19 lab=d5}
C {lab_pin.sym} 620 80 0 1 {name=ld20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MSD6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=ld21 lab=d5}
C {lab_pin.sym} 580 200 0 0 {name=ld22 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=ld23 lab=d6}
C {lab_pin.sym} 620 200 0 1 {name=ld24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 320 0 0 {name=MSD7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=ld25 lab=d6}
C {lab_pin.sym} 580 320 0 0 {name=ld26 lab=vdd}
C {lab_pin.sym} 620 350 0 1 {name=ld27 lab=d7}
C {lab_pin.sym} 620 320 0 1 {name=ld28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=MSD8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=ld29 lab=d7}
C {lab_pin.sym} 580 440 0 0 {name=ld30 lab=vdd}
C {lab_pin.sym} 620 470 0 1 {name=ld31 lab=d8}
C {lab_pin.sym} 620 440 0 1 {name=ld32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MSD9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=ld33 lab=d8}
C {lab_pin.sym} 780 -400 0 0 {name=ld34 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=ld35 lab=d9}
C {lab_pin.sym} 820 -400 0 1 {name=ld36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -280 0 0 {name=MSD10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=ld37 lab=d9}
C {lab_pin.sym} 780 -280 0 0 {name=ld38 lab=vdd}
C {lab_pin.sym} 820 -250 0 1 {name=ld39 lab=d10}
C {lab_pin.sym} 820 -280 0 1 {name=ld40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -160 0 0 {name=MSD11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=ld41 lab=d10}
C {lab_pin.sym} 780 -160 0 0 {name=ld42 lab=vdd}
C {lab_pin.sym} 820 -130 0 1 {name=ld43 lab=d11}
C {lab_pin.sym} 820 -160 0 1 {name=ld44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -40 0 0 {name=MSD12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=ld45 lab=d11}
C {lab_pin.sym} 780 -40 0 0 {name=ld46 lab=vdd}
C {lab_pin.sym} 820 -10 0 1 {name=ld47 lab=d12}
C {lab_pin.sym} 820 -40 0 1 {name=ld48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MSD13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=ld49 lab=d12}
C {lab_pin.sym} 780 80 0 0 {name=ld50 lab=vdd}
C {lab_pin.sym} 820 110 0 1 {name=ld51 lab=d13}
C {lab_pin.sym} 820 80 0 1 {name=ld52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MSD14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=ld53 lab=d13}
C {lab_pin.sym} 780 200 0 0 {name=ld54 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=ld55 lab=d14}
C {lab_pin.sym} 820 200 0 1 {name=ld56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=MSD15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=ld57 lab=d14}
C {lab_pin.sym} 780 320 0 0 {name=ld58 lab=vdd}
C {lab_pin.sym} 820 350 0 1 {name=ld59 lab=d15}
C {lab_pin.sym} 820 320 0 1 {name=ld60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 440 0 0 {name=MSD16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=ld61 lab=d15}
C {lab_pin.sym} 780 440 0 0 {name=ld62 lab=vdd}
C {lab_pin.sym} 820 470 0 1 {name=ld63 lab=d16}
C {lab_pin.sym} 820 440 0 1 {name=ld64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=MSD17 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=ld65 lab=d16}
C {lab_pin.sym} 980 -400 0 0 {name=ld66 lab=vdd}
C {lab_pin.sym} 1020 -370 0 1 {name=ld67 lab=d17}
C {lab_pin.sym} 1020 -400 0 1 {name=ld68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -280 0 0 {name=MSD18 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=ld69 lab=d17}
C {lab_pin.sym} 980 -280 0 0 {name=ld70 lab=vdd}
C {lab_pin.sym} 1020 -250 0 1 {name=ld71 lab=d18}
C {lab_pin.sym} 1020 -280 0 1 {name=ld72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -160 0 0 {name=MSD19 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=ld73 lab=d18}
C {lab_pin.sym} 980 -160 0 0 {name=ld74 lab=vdd}
C {lab_pin.sym} 1020 -130 0 1 {name=ld75 lab=d19}
C {lab_pin.sym} 1020 -160 0 1 {name=ld76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -40 0 0 {name=MSD20 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=ld77 lab=d19}
C {lab_pin.sym} 980 -40 0 0 {name=ld78 lab=vdd}
C {lab_pin.sym} 1020 -10 0 1 {name=ld79 lab=d20}
C {lab_pin.sym} 1020 -40 0 1 {name=ld80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 80 0 0 {name=MSD21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 50 0 1 {name=ld81 lab=d20}
C {lab_pin.sym} 980 80 0 0 {name=ld82 lab=vdd}
C {lab_pin.sym} 1020 110 0 1 {name=ld83 lab=d21}
C {lab_pin.sym} 1020 80 0 1 {name=ld84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MSD22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=ld85 lab=d21}
C {lab_pin.sym} 980 200 0 0 {name=ld86 lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=ld87 lab=d22}
C {lab_pin.sym} 1020 200 0 1 {name=ld88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 320 0 0 {name=MSD23 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=ld89 lab=d22}
C {lab_pin.sym} 980 320 0 0 {name=ld90 lab=vdd}
C {lab_pin.sym} 1020 350 0 1 {name=ld91 lab=d23}
C {lab_pin.sym} 1020 320 0 1 {name=ld92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 440 0 0 {name=MSD24 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=ld93 lab=d23}
C {lab_pin.sym} 980 440 0 0 {name=ld94 lab=vdd}
C {lab_pin.sym} 1020 470 0 1 {name=ld95 lab=vss}
C {lab_pin.sym} 1020 440 0 1 {name=ld96 lab=vss}

T {Inverter, 0.3u/2u, kick is high
while no current is sensed} 1260 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -460 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -490 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1280 -460 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 1320 -430 0 1 {name=l11 lab=kick}
C {lab_pin.sym} 1320 -460 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -340 0 0 {name=MIN l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l13 lab=kick}
C {lab_pin.sym} 1280 -340 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 1320 -310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1320 -340 0 1 {name=l16 lab=vss}

T {MKN (0.3u/2u) feeds vn from VDDH
and MKC (1u/0.45u) pulls vcp low,
so both dead states are left} 1660 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -460 0 0 {name=MKN l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -490 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1680 -460 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 1720 -430 0 1 {name=l19 lab=vn}
C {lab_pin.sym} 1720 -460 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -340 0 0 {name=MKC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l21 lab=vcp}
C {lab_pin.sym} 1680 -340 0 0 {name=l22 lab=kick}
C {lab_pin.sym} 1720 -310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1720 -340 0 1 {name=l24 lab=vss}

T {MPDS (0.3u/0.4u) holds sense at VDDH in
power-down, so the kick stays off instead
of fighting the parks on vn and vcp} 1260 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MPDS l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1280 -100 0 0 {name=l26 lab=awake}
C {lab_pin.sym} 1320 -70 0 1 {name=l27 lab=sense}
C {lab_pin.sym} 1320 -100 0 1 {name=l28 lab=vdd}

T {PD input on VDDL, lv 0.3u/4u. Long, so
that PD held near mid-rail draws little} 2000 -940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -820 0 0 {name=MLIP l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -850 0 1 {name=l29 lab=vddl}
C {lab_pin.sym} 2020 -820 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 2060 -790 0 1 {name=l31 lab=pdb}
C {lab_pin.sym} 2060 -820 0 1 {name=l32 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -700 0 0 {name=MLIN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -730 0 1 {name=l33 lab=pdb}
C {lab_pin.sym} 2020 -700 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 2060 -670 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2060 -700 0 1 {name=l36 lab=vss}

T {Level shifter, static, with no current in
either state. MSHN1 and MSHN2 (2u/0.45u) take
VDDL levels and overpower MSHP1 and MSHP2
(0.3u/10u) 16 to 1 at ss, 0 C, VDDL 1.08 V
and VDDH 3.63 V} 2400 -940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -700 0 0 {name=MSHN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -730 0 1 {name=l37 lab=active}
C {lab_pin.sym} 2420 -700 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 2460 -670 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2460 -700 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -700 0 0 {name=MSHN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -730 0 1 {name=l41 lab=pdh}
C {lab_pin.sym} 2720 -700 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 2760 -670 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2760 -700 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -820 0 0 {name=MSHP1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -850 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2420 -820 0 0 {name=l46 lab=pdh}
C {lab_pin.sym} 2460 -790 0 1 {name=l47 lab=active}
C {lab_pin.sym} 2460 -820 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -820 0 0 {name=MSHP2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -850 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2720 -820 0 0 {name=l50 lab=active}
C {lab_pin.sym} 2760 -790 0 1 {name=l51 lab=pdh}
C {lab_pin.sym} 2760 -820 0 1 {name=l52 lab=vdd}

T {Pull-down on pdh, 0.3u/10u. With VDDL
absent nothing pulls active low; once it is
up, MSHK sets PD low and MSHP1 holds it.
Its gate is active, so it draws nothing
once MSHN1 has pulled active down} 2400 -560 0 0 0.25 0.25 {}
T {With VDDL absent the shifter's state is a
race. MSHL, an off PMOS (2u/0.4u, gate at
VDDH), leaks into active more than MSHN1
leaks out, for slow ramps when hot; MSHCA
(gate on active) and MSHCB (gate on pdh),
40 um2 each, couple active to VDDH and pdh
to VSS, ten times pdh's own gates to VDDH,
for ramps when cold. Then active wins and
MSHK sets PD low. They draw only MSHL's off
current, with PD high} 2400 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -200 0 0 {name=MSHCA l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2720 -200 0 0 {name=l78 lab=active}
C {lab_pin.sym} 2760 -170 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2760 -200 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -200 0 0 {name=MSHCB l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 3020 -200 0 0 {name=l82 lab=pdh}
C {lab_pin.sym} 3060 -170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3060 -200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -200 0 0 {name=MSHL l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -230 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2420 -200 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2460 -170 0 1 {name=l75 lab=active}
C {lab_pin.sym} 2460 -200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 -440 0 0 {name=MSHK l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -470 0 1 {name=l53 lab=pdh}
C {lab_pin.sym} 2720 -440 0 0 {name=l54 lab=active}
C {lab_pin.sym} 2760 -410 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2760 -440 0 1 {name=l56 lab=vss}

T {Buffers at minimum length. awake drives the
chain gates and the PMOS parks, so MBAP and
MBAN are the stronger pair} 3100 -940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 -820 0 0 {name=MBAP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 -850 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 3120 -820 0 0 {name=l58 lab=pdh}
C {lab_pin.sym} 3160 -790 0 1 {name=l59 lab=awake}
C {lab_pin.sym} 3160 -820 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -700 0 0 {name=MBAN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -730 0 1 {name=l61 lab=awake}
C {lab_pin.sym} 3120 -700 0 0 {name=l62 lab=pdh}
C {lab_pin.sym} 3160 -670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3160 -700 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 -820 0 0 {name=MBSP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 -850 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3420 -820 0 0 {name=l66 lab=awake}
C {lab_pin.sym} 3460 -790 0 1 {name=l67 lab=sleep}
C {lab_pin.sym} 3460 -820 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 -700 0 0 {name=MBSN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -730 0 1 {name=l69 lab=sleep}
C {lab_pin.sym} 3420 -700 0 0 {name=l70 lab=awake}
C {lab_pin.sym} 3460 -670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3460 -700 0 1 {name=l72 lab=vss}
