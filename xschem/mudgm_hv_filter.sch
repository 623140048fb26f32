v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 mudgm_hv_filter.sch    RC filters on the hv output mirror gates
--------------------------------------------------------------} 0 -700 0 0 0.4 0.4 {}
T {Output PMOS gate filter. The capacitor
returns to vdd, the PMOS source rail.} 1240 -380 0 0 0.3 0.3 {}
T {RP over an n-well on vdd, so its body
capacitance returns to the same rail
as the PMOS gate capacitors} 400 -470 0 0 0.25 0.25 {}
T {Four 42u x 42u MIM units, about 10.6 pF a section, hold the
kT/C tail and the core noise above 10 kHz within budget} 600 -620 0 0 0.25 0.25 {}
T {RP 86u and RN 70u of rhigh with the gate load (2.2 pF of
MPO0, MPO1 and 4.8 pF of MO0 to MO3) give 3.6 us typical
and 5.1 us slow, short enough for start-up} 600 -560 0 0 0.25 0.25 {}
T {Output NMOS gate filter,
capacitor to vss} 1240 -180 0 0 0.3 0.3 {}

C {iopin.sym} 260 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -600 0 0 {name=p3 lab=vp}
C {opin.sym} 260 -540 0 0 {name=p4 lab=vpf}
C {ipin.sym} 100 -570 0 0 {name=p5 lab=vnr}
C {opin.sym} 260 -510 0 0 {name=p6 lab=vnf}
C {ipin.sym} 100 -540 0 0 {name=p7 lab=awake}
C {ipin.sym} 100 -510 0 0 {name=p8 lab=sleep}

C {sg13g2_pr/rhigh.sym} 400 -360 0 0 {name=RP w=0.5u l=86u model=rhigh body=vdd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -390 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 400 -330 0 0 {name=l2 lab=vpf}
C {sg13g2_pr/cap_cmim.sym} 600 -360 0 0 {name=CP1 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -390 0 0 {name=l3 lab=vpf}
C {lab_pin.sym} 600 -330 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 760 -360 0 0 {name=CP2 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -390 0 0 {name=l5 lab=vpf}
C {lab_pin.sym} 760 -330 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 920 -360 0 0 {name=CP3 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -390 0 0 {name=l7 lab=vpf}
C {lab_pin.sym} 920 -330 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1080 -360 0 0 {name=CP4 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -390 0 0 {name=l9 lab=vpf}
C {lab_pin.sym} 1080 -330 0 0 {name=l10 lab=vdd}

C {sg13g2_pr/rhigh.sym} 400 -160 0 0 {name=RN w=0.5u l=70u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -190 0 0 {name=l11 lab=vnr}
C {lab_pin.sym} 400 -130 0 0 {name=l12 lab=vnf}
C {sg13g2_pr/cap_cmim.sym} 600 -160 0 0 {name=CN1 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -190 0 0 {name=l13 lab=vnf}
C {lab_pin.sym} 600 -130 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 -160 0 0 {name=CN2 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 760 -190 0 0 {name=l15 lab=vnf}
C {lab_pin.sym} 760 -130 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 -160 0 0 {name=CN3 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l17 lab=vnf}
C {lab_pin.sym} 920 -130 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 -160 0 0 {name=CN4 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -190 0 0 {name=l19 lab=vnf}
C {lab_pin.sym} 1080 -130 0 0 {name=l20 lab=vss}

T {Filtered gates parked in power-down. An hv switch
at zero Vgs leaks under 0.1 nA at fast, about 20 uV
across RP or RN, so one small device on each side} 1600 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -500 0 0 {name=MPDVPF l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -530 0 1 {name=lmpdvpfd lab=vdd}
C {lab_pin.sym} 1620 -500 0 0 {name=lmpdvpfg lab=awake}
C {lab_pin.sym} 1660 -470 0 1 {name=lmpdvpfs lab=vpf}
C {lab_pin.sym} 1660 -500 0 1 {name=lmpdvpfb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -380 0 0 {name=MPDVNF l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -410 0 1 {name=lmpdvnfd lab=vnf}
C {lab_pin.sym} 1620 -380 0 0 {name=lmpdvnfg lab=sleep}
C {lab_pin.sym} 1660 -350 0 1 {name=lmpdvnfs lab=vss}
C {lab_pin.sym} 1660 -380 0 1 {name=lmpdvnfb lab=vss}
