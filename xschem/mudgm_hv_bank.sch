v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
 mudgm_hv_bank.sch    hv output bank of four sinks and two sources
--------------------------------------------------------------} 0 -1220 0 0 0.4 0.4 {}
T {Sink reference, a copy of vp into the NMOS diode
MNR under MNRC and MNRD, whose common gate vnrt
biases the sink cascodes} 0 -300 0 0 0.3 0.3 {}
T {MNRC drains at z, I*RSH above vnrt, so its Vds is
near the sink cascodes' with the pin at mid range and
their Vgs shift with drain voltage is replicated. MNRD
(2 of the 11 fingers) closes the diode and carries the
current that drops about 0.12 V across RSH. 90u+20u at
10u fingers, the same finger as MOC0 to MOC3.} 0 -200 0 0 0.25 0.25 {}
T {CPC to CPC3 return vcp to VDD at the sources, so supply
ripple reaches the cascode gates and sources alike.
Three 42u x 42u, 7.9 pF.} 1600 -1000 0 0 0.25 0.25 {}
T {Four sinks, MO0 to MO3 on vnf (one MNR unit each)
with cascodes MOC0 to MOC3 on vnrt} 660 -300 0 0 0.3 0.3 {}
T {MNR and MO0 to MO3 are 72u/6u: gm/Id 9 at tt, and
432 um2 each for a pair sigma near 0.4 %. The sinks
sit at the reference's Vds, and the hv NMOS moves
about 0.6 % from 0.75 V down to 0.5 V, so the low
end of compliance needs no lower n0} 660 -1140 0 0 0.25 0.25 {}
T {MOC0 to MOC3 are 100u/2u and MNRC with MNRD 90u+20u/2u,
one current density, so n0 to n3 sit at vnr and the
sinks copy MNR at its own Vds} 660 -1000 0 0 0.25 0.25 {}
T {MPR, MPO0 and MPO1 are the MP1 unit, 120u/3u: gm/Id
9.1 and 360 um2 for a pair sigma near 0.3 %. Their
cascodes are the MPC1 unit, 120u/0.5u, whose low knee
keeps the sources within 1 % up to 2.37 V} 1720 -1140 0 0 0.25 0.25 {}
T {Two sources, MPO0 and MPO1 on vpf
(one MP1 unit each) with cascodes on vcp} 1720 -540 0 0 0.3 0.3 {}

C {iopin.sym} 260 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 -1070 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 -1100 0 0 {name=p3 lab=vp}
C {ipin.sym} 100 -1070 0 0 {name=p4 lab=vpf}
C {ipin.sym} 100 -1040 0 0 {name=p5 lab=vnf}
C {opin.sym} 260 -1040 0 0 {name=p6 lab=vnr}
C {ipin.sym} 100 -1010 0 0 {name=p7 lab=vcp}
C {iopin.sym} 260 -1010 0 0 {name=p9 lab=isnk0}
C {iopin.sym} 260 -980 0 0 {name=p10 lab=isnk1}
C {iopin.sym} 260 -950 0 0 {name=p11 lab=isnk2}
C {iopin.sym} 260 -920 0 0 {name=p12 lab=isnk3}
C {iopin.sym} 260 -890 0 0 {name=p13 lab=isrc0}
C {iopin.sym} 260 -860 0 0 {name=p14 lab=isrc1}
C {ipin.sym} 100 -980 0 0 {name=p15 lab=awake}
C {ipin.sym} 100 -950 0 0 {name=p16 lab=sleep}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -760 0 0 {name=MPR l=3u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -790 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -760 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 320 -730 0 1 {name=l3 lab=pr}
C {lab_pin.sym} 320 -760 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -640 0 0 {name=MPRC l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -670 0 1 {name=l5 lab=pr}
C {lab_pin.sym} 280 -640 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 320 -610 0 1 {name=l7 lab=z}
C {lab_pin.sym} 320 -640 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -520 0 0 {name=MNRC l=2u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -550 0 1 {name=l9 lab=z}
C {lab_pin.sym} 280 -520 0 0 {name=l10 lab=vnrt}
C {lab_pin.sym} 320 -490 0 1 {name=l11 lab=vnr}
C {lab_pin.sym} 320 -520 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=MNR l=6u w=72u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l13 lab=vnr}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=vnr}
C {lab_pin.sym} 320 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -400 0 1 {name=l16 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 -520 0 0 {name=MNRD l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -550 0 1 {name=l65 lab=vnrt}
C {lab_pin.sym} 480 -520 0 0 {name=l66 lab=vnrt}
C {lab_pin.sym} 520 -490 0 1 {name=l67 lab=vnr}
C {lab_pin.sym} 520 -520 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -640 0 0 {name=RSH w=0.5u l=54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -670 0 0 {name=l69 lab=z}
C {lab_pin.sym} 500 -610 0 0 {name=l70 lab=vnrt}

C {sg13g2_pr/cap_cmim.sym} 1600 -880 0 0 {name=CPC model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -910 0 0 {name=l71 lab=vcp}
C {lab_pin.sym} 1600 -850 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1700 -880 0 0 {name=CPC2 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -910 0 0 {name=l73 lab=vcp}
C {lab_pin.sym} 1700 -850 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 -880 0 0 {name=CPC3 model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -910 0 0 {name=l75 lab=vcp}
C {lab_pin.sym} 1800 -850 0 0 {name=l76 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 -520 0 0 {name=MOC0 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -550 0 1 {name=l17 lab=isnk0}
C {lab_pin.sym} 680 -520 0 0 {name=l18 lab=vnrt}
C {lab_pin.sym} 720 -490 0 1 {name=l19 lab=n0}
C {lab_pin.sym} 720 -520 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -400 0 0 {name=MO0 l=6u w=72u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=n0}
C {lab_pin.sym} 680 -400 0 0 {name=l22 lab=vnf}
C {lab_pin.sym} 720 -370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 -400 0 1 {name=l24 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 940 -520 0 0 {name=MOC1 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -550 0 1 {name=l25 lab=isnk1}
C {lab_pin.sym} 920 -520 0 0 {name=l26 lab=vnrt}
C {lab_pin.sym} 960 -490 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 960 -520 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -400 0 0 {name=MO1 l=6u w=72u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -430 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 920 -400 0 0 {name=l30 lab=vnf}
C {lab_pin.sym} 960 -370 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 960 -400 0 1 {name=l32 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -520 0 0 {name=MOC2 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -550 0 1 {name=l33 lab=isnk2}
C {lab_pin.sym} 1160 -520 0 0 {name=l34 lab=vnrt}
C {lab_pin.sym} 1200 -490 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 1200 -520 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -400 0 0 {name=MO2 l=6u w=72u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 1160 -400 0 0 {name=l38 lab=vnf}
C {lab_pin.sym} 1200 -370 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1200 -400 0 1 {name=l40 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -520 0 0 {name=MOC3 l=2u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -550 0 1 {name=l41 lab=isnk3}
C {lab_pin.sym} 1400 -520 0 0 {name=l42 lab=vnrt}
C {lab_pin.sym} 1440 -490 0 1 {name=l43 lab=n3}
C {lab_pin.sym} 1440 -520 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -400 0 0 {name=MO3 l=6u w=72u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -430 0 1 {name=l45 lab=n3}
C {lab_pin.sym} 1400 -400 0 0 {name=l46 lab=vnf}
C {lab_pin.sym} 1440 -370 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1440 -400 0 1 {name=l48 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -760 0 0 {name=MPO0 l=3u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -790 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1740 -760 0 0 {name=l50 lab=vpf}
C {lab_pin.sym} 1780 -730 0 1 {name=l51 lab=p0}
C {lab_pin.sym} 1780 -760 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -640 0 0 {name=MPOC0 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -670 0 1 {name=l53 lab=p0}
C {lab_pin.sym} 1740 -640 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 1780 -610 0 1 {name=l55 lab=isrc0}
C {lab_pin.sym} 1780 -640 0 1 {name=l56 lab=vdd}

C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -760 0 0 {name=MPO1 l=3u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -790 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1980 -760 0 0 {name=l58 lab=vpf}
C {lab_pin.sym} 2020 -730 0 1 {name=l59 lab=p1}
C {lab_pin.sym} 2020 -760 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -640 0 0 {name=MPOC1 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 1 {name=l61 lab=p1}
C {lab_pin.sym} 1980 -640 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 2020 -610 0 1 {name=l63 lab=isrc1}
C {lab_pin.sym} 2020 -640 0 1 {name=l64 lab=vdd}

T {Power-down holds vnrt at vss. The other gates are parked
in the core, cascode bias and filter, and the hv devices
leak under 1 nA, so n0 to n3, p0 and p1 carry no pulls
and no output device sees the whole of vdd} 2000 -1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -1000 0 0 {name=MPDVNRT l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -1030 0 1 {name=lmpdvnrtd lab=vnrt}
C {lab_pin.sym} 2020 -1000 0 0 {name=lmpdvnrtg lab=sleep}
C {lab_pin.sym} 2060 -970 0 1 {name=lmpdvnrts lab=vss}
C {lab_pin.sym} 2060 -1000 0 1 {name=lmpdvnrtb lab=vss}
