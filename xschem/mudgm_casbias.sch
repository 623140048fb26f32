v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 mudgm_casbias.sch    cascode gate bias for vcp and vcn
--------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
T {vcp = vdd - I Rp - Vsg(MPB), so the output
PMOS sit at Vsd = I Rp, about 0.15 V typical} 0 -740 0 0 0.3 0.3 {}
T {RP over an n-well on vdd, so supply
steps reach both ends of the drop alike} 420 -780 0 0 0.25 0.25 {}
T {5 uA sink, a stacked quarter
copy of MNC1 over MN1} 0 -360 0 0 0.3 0.3 {}
T {Quarter replicas of MNOC over MNO,
fed 5 uA from vp, set
vcn = Vgs(MNOC) + Vgs(MNO)} 860 -200 0 0 0.3 0.3 {}

C {iopin.sym} 260 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 -850 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -880 0 0 {name=p3 lab=vp}
C {ipin.sym} 100 -850 0 0 {name=p4 lab=vn}
C {opin.sym} 260 -820 0 0 {name=p5 lab=vcp}
C {opin.sym} 260 -790 0 0 {name=p6 lab=vcn}

C {sg13g2_pr/rppd.sym} 420 -640 0 0 {name=RP w=0.5u l=65u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -670 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 420 -610 0 0 {name=l2 lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -520 0 0 {name=MPB l=0.5u w=27.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -550 0 1 {name=l3 lab=xp}
C {lab_pin.sym} 380 -520 0 0 {name=l4 lab=vcp}
C {lab_pin.sym} 420 -490 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} 420 -520 0 1 {name=l6 lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MNBC l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l7 lab=vcp}
C {lab_pin.sym} 380 -400 0 0 {name=l8 lab=vn}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=y}
C {lab_pin.sym} 420 -400 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -280 0 0 {name=MNB l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l11 lab=y}
C {lab_pin.sym} 380 -280 0 0 {name=l12 lab=y}
C {lab_pin.sym} 420 -250 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 -280 0 1 {name=l14 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -520 0 0 {name=MPBS l=1.5u w=41u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -550 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 -520 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 920 -490 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} 920 -520 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MNB2 l=2u w=25u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l19 lab=vcn}
C {lab_pin.sym} 880 -400 0 0 {name=l20 lab=vcn}
C {lab_pin.sym} 920 -370 0 1 {name=l21 lab=g6}
C {lab_pin.sym} 920 -400 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MNB1 l=4u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l23 lab=g6}
C {lab_pin.sym} 880 -280 0 0 {name=l24 lab=g6}
C {lab_pin.sym} 920 -250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 920 -280 0 1 {name=l26 lab=vss}
