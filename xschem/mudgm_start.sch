v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 mudgm_start.sch    start-up circuit for the core loop
--------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
T {Sense copy of the core current at 1/10
of MP1, with its own cascode on vcp} 40 -620 0 0 0.3 0.3 {}
T {Weak pull-down, eight 0.15/10 devices
in series, about 0.3 uA, off in power-down.
Each stays inside the model's 10 um
length range} 40 -240 0 0 0.3 0.3 {}
T {Inverter, kick is high while
no current is sensed} 960 -250 0 0 0.3 0.3 {}
T {MKN feeds current into vn and
MKC pulls vcp low, so the
cascodes conduct} 1360 -250 0 0 0.3 0.3 {}

C {iopin.sym} 260 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 -850 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -880 0 0 {name=p3 lab=vp}
C {opin.sym} 260 -820 0 0 {name=p4 lab=vcp}
C {opin.sym} 260 -790 0 0 {name=p5 lab=vn}
C {ipin.sym} 100 -850 0 0 {name=p6 lab=pd}
C {opin.sym} 260 -760 0 0 {name=p7 lab=awake}
C {opin.sym} 260 -730 0 0 {name=p8 lab=sleep}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -640 0 0 {name=MSP l=1.5u w=16.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 580 -640 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 620 -610 0 1 {name=l3 lab=c}
C {lab_pin.sym} 620 -640 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -520 0 0 {name=MSPC l=0.5u w=11u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -550 0 1 {name=l5 lab=c}
C {lab_pin.sym} 580 -520 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 620 -490 0 1 {name=l7 lab=sense}
C {lab_pin.sym} 620 -520 0 1 {name=l8 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MSD1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=ld9 lab=sense}
C {lab_pin.sym} 580 -400 0 0 {name=ld10 lab=awake}
C {lab_pin.sym} 620 -370 0 1 {name=ld11 lab=d1}
C {lab_pin.sym} 620 -400 0 1 {name=ld12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=MSD2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=ld13 lab=d1}
C {lab_pin.sym} 580 -280 0 0 {name=ld14 lab=awake}
C {lab_pin.sym} 620 -250 0 1 {name=ld15 lab=d2}
C {lab_pin.sym} 620 -280 0 1 {name=ld16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MSD3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=ld17 lab=d2}
C {lab_pin.sym} 580 -160 0 0 {name=ld18 lab=awake}
C {lab_pin.sym} 620 -130 0 1 {name=ld19 lab=d3}
C {lab_pin.sym} 620 -160 0 1 {name=ld20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MSD4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=ld21 lab=d3}
C {lab_pin.sym} 580 -40 0 0 {name=ld22 lab=awake}
C {lab_pin.sym} 620 -10 0 1 {name=ld23 lab=d4}
C {lab_pin.sym} 620 -40 0 1 {name=ld24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -400 0 0 {name=MSD5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -430 0 1 {name=ld25 lab=d4}
C {lab_pin.sym} 740 -400 0 0 {name=ld26 lab=awake}
C {lab_pin.sym} 780 -370 0 1 {name=ld27 lab=d5}
C {lab_pin.sym} 780 -400 0 1 {name=ld28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -280 0 0 {name=MSD6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -310 0 1 {name=ld29 lab=d5}
C {lab_pin.sym} 740 -280 0 0 {name=ld30 lab=awake}
C {lab_pin.sym} 780 -250 0 1 {name=ld31 lab=d6}
C {lab_pin.sym} 780 -280 0 1 {name=ld32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -160 0 0 {name=MSD7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -190 0 1 {name=ld33 lab=d6}
C {lab_pin.sym} 740 -160 0 0 {name=ld34 lab=awake}
C {lab_pin.sym} 780 -130 0 1 {name=ld35 lab=d7}
C {lab_pin.sym} 780 -160 0 1 {name=ld36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -40 0 0 {name=MSD8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -70 0 1 {name=ld37 lab=d7}
C {lab_pin.sym} 740 -40 0 0 {name=ld38 lab=awake}
C {lab_pin.sym} 780 -10 0 1 {name=ld39 lab=vss}
C {lab_pin.sym} 780 -40 0 1 {name=ld40 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -460 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -490 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -460 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 1020 -430 0 1 {name=l27 lab=kick}
C {lab_pin.sym} 1020 -460 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -340 0 0 {name=MIN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l29 lab=kick}
C {lab_pin.sym} 980 -340 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 1020 -310 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 -340 0 1 {name=l32 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -460 0 0 {name=MKN l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -490 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 -460 0 0 {name=l34 lab=sense}
C {lab_pin.sym} 1420 -430 0 1 {name=l35 lab=vn}
C {lab_pin.sym} 1420 -460 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -340 0 0 {name=MKC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l37 lab=vcp}
C {lab_pin.sym} 1380 -340 0 0 {name=l38 lab=kick}
C {lab_pin.sym} 1420 -310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -340 0 1 {name=l40 lab=vss}

T {Power-down input. MPDIP and MPDIN are long, so
PD held near mid-supply draws little, and a PD
driven from another rail meets gate oxide only} 1800 -940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -820 0 0 {name=MPDIP l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -850 0 1 {name=lmpdipd lab=vdd}
C {lab_pin.sym} 1820 -820 0 0 {name=lmpdipg lab=pd}
C {lab_pin.sym} 1860 -790 0 1 {name=lmpdips lab=active}
C {lab_pin.sym} 1860 -820 0 1 {name=lmpdipb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -700 0 0 {name=MPDIN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -730 0 1 {name=lmpdind lab=active}
C {lab_pin.sym} 1820 -700 0 0 {name=lmpding lab=pd}
C {lab_pin.sym} 1860 -670 0 1 {name=lmpdins lab=vss}
C {lab_pin.sym} 1860 -700 0 1 {name=lmpdinb lab=vss}
T {sleep drives the NMOS parks,
awake the PMOS parks and the chain} 2100 -940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -820 0 0 {name=MPDSP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -850 0 1 {name=lmpdspd lab=vdd}
C {lab_pin.sym} 2120 -820 0 0 {name=lmpdspg lab=active}
C {lab_pin.sym} 2160 -790 0 1 {name=lmpdsps lab=sleep}
C {lab_pin.sym} 2160 -820 0 1 {name=lmpdspb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -700 0 0 {name=MPDSN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -730 0 1 {name=lmpdsnd lab=sleep}
C {lab_pin.sym} 2120 -700 0 0 {name=lmpdsng lab=active}
C {lab_pin.sym} 2160 -670 0 1 {name=lmpdsns lab=vss}
C {lab_pin.sym} 2160 -700 0 1 {name=lmpdsnb lab=vss}
T {MPDS holds sense at vdd in power-down, so the kick
stays off instead of fighting the parks on vn and vcp} 1800 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -460 0 0 {name=MPDS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -490 0 1 {name=lmpdsd lab=vdd}
C {lab_pin.sym} 1820 -460 0 0 {name=lmpdsg lab=awake}
C {lab_pin.sym} 1860 -430 0 1 {name=lmpdss lab=sense}
C {lab_pin.sym} 1860 -460 0 1 {name=lmpdsb lab=vdd}

T {MPDAP and MPDAN are short and strong, so gmin
stepping cannot pull awake low and turn the PMOS
parks on. With the long input stage on awake, the
DC solution at slow failed to converge} 2400 -940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -820 0 0 {name=MPDAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -850 0 1 {name=lmpdaps lab=vdd}
C {lab_pin.sym} 2420 -820 0 0 {name=lmpdapg lab=sleep}
C {lab_pin.sym} 2460 -790 0 1 {name=lmpdapd lab=awake}
C {lab_pin.sym} 2460 -820 0 1 {name=lmpdapb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -700 0 0 {name=MPDAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -730 0 1 {name=lmpdand lab=awake}
C {lab_pin.sym} 2420 -700 0 0 {name=lmpdang lab=sleep}
C {lab_pin.sym} 2460 -670 0 1 {name=lmpdans lab=vss}
C {lab_pin.sym} 2460 -700 0 1 {name=lmpdanb lab=vss}
