v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 mudgm_hv_start.sch    start-up and PD level shifter of mudgm_hv
--------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}

C {iopin.sym} 100 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -850 0 0 {name=p2 lab=vddl}
C {iopin.sym} 100 -820 0 0 {name=p3 lab=vss}
C {ipin.sym} 100 -790 0 0 {name=p4 lab=vp}
C {opin.sym} 100 -760 0 0 {name=p5 lab=vcp}
C {opin.sym} 100 -730 0 0 {name=p6 lab=vn}
C {ipin.sym} 100 -700 0 0 {name=p7 lab=pd}
C {opin.sym} 100 -670 0 0 {name=p8 lab=awake}
C {opin.sym} 100 -640 0 0 {name=p9 lab=sleep}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -640 0 0 {name=MSP l=1.5u w=41u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l1 lab=c}
C {lab_pin.sym} 580 -640 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 620 -610 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 620 -640 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -520 0 0 {name=MSPC l=0.5u w=27.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -550 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 580 -520 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 620 -490 0 1 {name=l7 lab=c}
C {lab_pin.sym} 620 -520 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=MSD1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=sense}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=awake}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -280 0 0 {name=MSD2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 580 -280 0 0 {name=l14 lab=awake}
C {lab_pin.sym} 620 -250 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 620 -280 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MSD3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l17 lab=d2}
C {lab_pin.sym} 580 -160 0 0 {name=l18 lab=awake}
C {lab_pin.sym} 620 -130 0 1 {name=l19 lab=d3}
C {lab_pin.sym} 620 -160 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MSD4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l21 lab=d3}
C {lab_pin.sym} 580 -40 0 0 {name=l22 lab=awake}
C {lab_pin.sym} 620 -10 0 1 {name=l23 lab=d4}
C {lab_pin.sym} 620 -40 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=MSD5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 50 0 1 {name=l25 lab=d4}
C {lab_pin.sym} 580 80 0 0 {name=l26 lab=awake}
C {lab_pin.sym} 620 110 0 1 {name=l27 lab=d5}
C {lab_pin.sym} 620 80 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MSD6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=d5}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=awake}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=d6}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 320 0 0 {name=MSD7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l33 lab=d6}
C {lab_pin.sym} 580 320 0 0 {name=l34 lab=awake}
C {lab_pin.sym} 620 350 0 1 {name=l35 lab=d7}
C {lab_pin.sym} 620 320 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=MSD8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l37 lab=d7}
C {lab_pin.sym} 580 440 0 0 {name=l38 lab=awake}
C {lab_pin.sym} 620 470 0 1 {name=l39 lab=d8}
C {lab_pin.sym} 620 440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 560 0 0 {name=MSD9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l41 lab=d8}
C {lab_pin.sym} 580 560 0 0 {name=l42 lab=awake}
C {lab_pin.sym} 620 590 0 1 {name=l43 lab=d9}
C {lab_pin.sym} 620 560 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 680 0 0 {name=MSD10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 650 0 1 {name=l45 lab=d9}
C {lab_pin.sym} 580 680 0 0 {name=l46 lab=awake}
C {lab_pin.sym} 620 710 0 1 {name=l47 lab=d10}
C {lab_pin.sym} 620 680 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MSD11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l49 lab=d10}
C {lab_pin.sym} 580 800 0 0 {name=l50 lab=awake}
C {lab_pin.sym} 620 830 0 1 {name=l51 lab=d11}
C {lab_pin.sym} 620 800 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 920 0 0 {name=MSD12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l53 lab=d11}
C {lab_pin.sym} 580 920 0 0 {name=l54 lab=awake}
C {lab_pin.sym} 620 950 0 1 {name=l55 lab=d12}
C {lab_pin.sym} 620 920 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MSD13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l57 lab=d12}
C {lab_pin.sym} 580 1040 0 0 {name=l58 lab=awake}
C {lab_pin.sym} 620 1070 0 1 {name=l59 lab=d13}
C {lab_pin.sym} 620 1040 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1160 0 0 {name=MSD14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 1 {name=l61 lab=d13}
C {lab_pin.sym} 580 1160 0 0 {name=l62 lab=awake}
C {lab_pin.sym} 620 1190 0 1 {name=l63 lab=d14}
C {lab_pin.sym} 620 1160 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1280 0 0 {name=MSD15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1250 0 1 {name=l65 lab=d14}
C {lab_pin.sym} 580 1280 0 0 {name=l66 lab=awake}
C {lab_pin.sym} 620 1310 0 1 {name=l67 lab=d15}
C {lab_pin.sym} 620 1280 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MSD16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l69 lab=d15}
C {lab_pin.sym} 580 1400 0 0 {name=l70 lab=awake}
C {lab_pin.sym} 620 1430 0 1 {name=l71 lab=d16}
C {lab_pin.sym} 620 1400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1520 0 0 {name=MSD17 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1490 0 1 {name=l73 lab=d16}
C {lab_pin.sym} 580 1520 0 0 {name=l74 lab=awake}
C {lab_pin.sym} 620 1550 0 1 {name=l75 lab=d17}
C {lab_pin.sym} 620 1520 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1640 0 0 {name=MSD18 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1610 0 1 {name=l77 lab=d17}
C {lab_pin.sym} 580 1640 0 0 {name=l78 lab=awake}
C {lab_pin.sym} 620 1670 0 1 {name=l79 lab=d18}
C {lab_pin.sym} 620 1640 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1760 0 0 {name=MSD19 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l81 lab=d18}
C {lab_pin.sym} 580 1760 0 0 {name=l82 lab=awake}
C {lab_pin.sym} 620 1790 0 1 {name=l83 lab=d19}
C {lab_pin.sym} 620 1760 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -640 0 0 {name=MSD20 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -670 0 1 {name=l85 lab=d19}
C {lab_pin.sym} 880 -640 0 0 {name=l86 lab=awake}
C {lab_pin.sym} 920 -610 0 1 {name=l87 lab=d20}
C {lab_pin.sym} 920 -640 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -520 0 0 {name=MSD21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -550 0 1 {name=l89 lab=d20}
C {lab_pin.sym} 880 -520 0 0 {name=l90 lab=awake}
C {lab_pin.sym} 920 -490 0 1 {name=l91 lab=d21}
C {lab_pin.sym} 920 -520 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=MSD22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l93 lab=d21}
C {lab_pin.sym} 880 -400 0 0 {name=l94 lab=awake}
C {lab_pin.sym} 920 -370 0 1 {name=l95 lab=d22}
C {lab_pin.sym} 920 -400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -280 0 0 {name=MSD23 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l97 lab=d22}
C {lab_pin.sym} 880 -280 0 0 {name=l98 lab=awake}
C {lab_pin.sym} 920 -250 0 1 {name=l99 lab=d23}
C {lab_pin.sym} 920 -280 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -160 0 0 {name=MSD24 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 1 {name=l101 lab=d23}
C {lab_pin.sym} 880 -160 0 0 {name=l102 lab=awake}
C {lab_pin.sym} 920 -130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -40 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l105 lab=kick}
C {lab_pin.sym} 880 -40 0 0 {name=l106 lab=sense}
C {lab_pin.sym} 920 -10 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 920 -40 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 0 {name=MIN l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l109 lab=kick}
C {lab_pin.sym} 880 80 0 0 {name=l110 lab=sense}
C {lab_pin.sym} 920 110 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 80 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MKN l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l113 lab=vn}
C {lab_pin.sym} 880 200 0 0 {name=l114 lab=sense}
C {lab_pin.sym} 920 230 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 320 0 0 {name=MKC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l117 lab=vcp}
C {lab_pin.sym} 880 320 0 0 {name=l118 lab=kick}
C {lab_pin.sym} 920 350 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MLIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l121 lab=pdb}
C {lab_pin.sym} 880 440 0 0 {name=l122 lab=pd}
C {lab_pin.sym} 920 470 0 1 {name=l123 lab=vddl}
C {lab_pin.sym} 920 440 0 1 {name=l124 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 560 0 0 {name=MLIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l125 lab=pdb}
C {lab_pin.sym} 880 560 0 0 {name=l126 lab=pd}
C {lab_pin.sym} 920 590 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 560 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 680 0 0 {name=MSHN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l129 lab=xb}
C {lab_pin.sym} 880 680 0 0 {name=l130 lab=pd}
C {lab_pin.sym} 920 710 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 920 680 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MSHN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l133 lab=x}
C {lab_pin.sym} 880 800 0 0 {name=l134 lab=pdb}
C {lab_pin.sym} 920 830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 920 0 0 {name=MSHP1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l137 lab=xb}
C {lab_pin.sym} 880 920 0 0 {name=l138 lab=x}
C {lab_pin.sym} 920 950 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 920 920 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=MSHP2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l141 lab=x}
C {lab_pin.sym} 880 1040 0 0 {name=l142 lab=xb}
C {lab_pin.sym} 920 1070 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 920 1040 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1160 0 0 {name=MSHW l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 1 {name=l145 lab=x}
C {lab_pin.sym} 880 1160 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 920 1190 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 920 1160 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1280 0 0 {name=MBSP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l149 lab=sleep}
C {lab_pin.sym} 880 1280 0 0 {name=l150 lab=xb}
C {lab_pin.sym} 920 1310 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 920 1280 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=MBSN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l153 lab=sleep}
C {lab_pin.sym} 880 1400 0 0 {name=l154 lab=xb}
C {lab_pin.sym} 920 1430 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1520 0 0 {name=MBAP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1490 0 1 {name=l157 lab=awake}
C {lab_pin.sym} 880 1520 0 0 {name=l158 lab=sleep}
C {lab_pin.sym} 920 1550 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 920 1520 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1640 0 0 {name=MBAN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1610 0 1 {name=l161 lab=awake}
C {lab_pin.sym} 880 1640 0 0 {name=l162 lab=sleep}
C {lab_pin.sym} 920 1670 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 920 1640 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1760 0 0 {name=MPDS l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=l165 lab=sense}
C {lab_pin.sym} 880 1760 0 0 {name=l166 lab=awake}
C {lab_pin.sym} 920 1790 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 920 1760 0 1 {name=l168 lab=vdd}
