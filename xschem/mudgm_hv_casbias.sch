v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 mudgm_hv_casbias.sch    cascode gate bias for vcp on hv devices
--------------------------------------------------------------} 0 -1000 0 0 0.4 0.4 {}
T {vcp = vdd - I Rp - Vsg(MPB), so the PMOS mirrors
sit at Vsd = I Rp: 0.36 V at slow, 0.41 V typical
and 0.53 V at fast, where their knee is 0.25 V} 0 -760 0 0 0.3 0.3 {}
T {RP1 to RP4 over an n-well on vdd, so supply
steps reach both ends of the drop alike.
Four straight 36.5 um segments, about 76 kohm,
drawn as they are simulated} 520 -800 0 0 0.25 0.25 {}
T {MPB is a quarter of MPC1 at a quarter
of its current, so it copies the
cascodes' Vsg} 0 -600 0 0 0.3 0.3 {}
T {5 uA sink, a stacked quarter
copy of MNC1 over MN1} 0 -360 0 0 0.3 0.3 {}

C {iopin.sym} 260 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 -850 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -880 0 0 {name=p4 lab=vn}
C {opin.sym} 260 -820 0 0 {name=p5 lab=vcp}
C {ipin.sym} 100 -820 0 0 {name=p6 lab=awake}

C {sg13g2_pr/rppd.sym} 420 -640 0 0 {name=RP1 w=0.5u l=36.5u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 -640 0 0 {name=RP2 w=0.5u l=36.5u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 -640 0 0 {name=RP3 w=0.5u l=36.5u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 -640 0 0 {name=RP4 w=0.5u l=36.5u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -670 0 0 {name=lr0 lab=vdd}
C {lab_pin.sym} 420 -610 0 0 {name=lr1 lab=xp1}
C {lab_pin.sym} 520 -670 0 0 {name=lr2 lab=xp1}
C {lab_pin.sym} 520 -610 0 0 {name=lr3 lab=xp2}
C {lab_pin.sym} 620 -670 0 0 {name=lr4 lab=xp2}
C {lab_pin.sym} 620 -610 0 0 {name=lr5 lab=xp3}
C {lab_pin.sym} 720 -670 0 0 {name=lr6 lab=xp3}
C {lab_pin.sym} 720 -610 0 0 {name=lr7 lab=xp}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -520 0 0 {name=MPB l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -550 0 1 {name=l3 lab=xp}
C {lab_pin.sym} 380 -520 0 0 {name=l4 lab=vcp}
C {lab_pin.sym} 420 -490 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} 420 -520 0 1 {name=l6 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MNBC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l7 lab=vcp}
C {lab_pin.sym} 380 -400 0 0 {name=l8 lab=vn}
C {lab_pin.sym} 420 -370 0 1 {name=l9 lab=y}
C {lab_pin.sym} 420 -400 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MNB l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l11 lab=y}
C {lab_pin.sym} 380 -280 0 0 {name=l12 lab=y}
C {lab_pin.sym} 420 -250 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 -280 0 1 {name=l14 lab=vss}

T {MPDVCP holds vcp at vdd in power-down, so
every PMOS cascode is off} 1000 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -860 0 0 {name=MPDVCP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -890 0 1 {name=lmpdvcpd lab=vdd}
C {lab_pin.sym} 1020 -860 0 0 {name=lmpdvcpg lab=awake}
C {lab_pin.sym} 1060 -830 0 1 {name=lmpdvcps lab=vcp}
C {lab_pin.sym} 1060 -860 0 1 {name=lmpdvcpb lab=vdd}
