..
   ---------------------------------------------------------------------------
    design_failures.rst    design failures met, with cause and fix
   ---------------------------------------------------------------------------

###############################
mudgm design failures and fixes
###############################

Each note below records a failure seen in simulation or layout, its cause
and the fix that went into the circuit, bench or layout. Notes 1 to 9 come
from the schematic first cut, and later notes from the circuit with the
core, start-up and cascode bias drawn. Figures come from the kit's ngspice
models on the netlist kind that each note names.

1. Core current moved 8.7 % with the supply
===========================================

The first core had MN2 drain straight on vp, which is VDD minus one PMOS Vsg,
so MN2 saw every step of the supply while MN1 sat at its own Vgs. The lv NMOS
has a low intrinsic gain (gm/gds about 23 at L = 1 um), and its drain-induced
barrier lowering moved the effective K ratio. Over 1.08 to 1.32 V the current
changed by 8.7 % at the typical corner. The fix is an NMOS cascode MNC2 on MN2
whose gate is the top of a diode stack MNC1 over MN1, so MN2 sits at about
Vgs1 whatever the supply. The core now moves 0.5 to 0.8 %.

2. MN2 at the edge of saturation at the fast corner
===================================================

With equal MNC1 and MNC2, MN2 drain sat at Vgs1 and its source at I Rs, which
left 0.1 V (3 kT/q at 110 C) across MN2 at the fast corner and made the
supply figure 1.4 %. MNC1 was cut to a quarter width, which lifts vn by about
60 mV and gives MN2 the same lift.

3. Wrapped NMOS diode in the sink reference failed at the fast corner
=====================================================================

The sink reference first had its diode wrapped round an NMOS cascode, the
usual low-voltage cascode mirror. At ff and 110 C the reference Vgs is only
0.18 V, less than the mirror Vds plus the cascode saturation voltage, so the
cascode fell into triode and the sinks ran 4.9 % above the sources. A resistor
drop between gate and drain (the resistor form of the low-voltage bias) left
MNR at 2.9 kT/q at fast and failed sink compliance there (2.4 %). The
reference is now a plain diode MNR under a diode-connected MNRC, and vcn comes
from quarter replicas of MOC over MO in the cascode bias, so every sink runs
at Vds equal to the reference Vgs. The NMOS side uses no resistor.

4. Plain diode reference against a resistor-drop vcn
====================================================

A plain reference diode (Vds = Vgs) with the sink cascodes biased by a
resistor drop left the output devices 0.12 V lower in Vds at the slow corner.
The halo-implanted lv NMOS changes its current by about 0.7 % per 10 mV of
Vds in weak inversion, so the sinks ran 8 % low. The replica bias of note 3
removed the offset.

5. Start-up never released the kick
===================================

A single 0.15/20 um pull-down at the sense node carried more current than the
0.5 uA sensed copy, so the kick stayed on and held vcp at 17 mV. The sensed
copy is now a tenth of MP1 (2 uA) and the pull-down four 0.15/20 um devices
in series (about 0.3 uA).

6. Slow settling of the filtered gates
======================================

With 330 kOhm and about 15 pF the filter time constant was 5 us at typical
and the sinks were still 2.3 % short 50 us after a 1 us ramp at the slow
corner. The rhigh resistors were shortened to 70 um (PMOS gate) and 52 um
(NMOS gate), which gives 3.1 us at typical and 4.4 us at slow with the gate
loads. The slow corner now settles to 0.08 %.

7. Transient stopped on "timestep too small"
============================================

The 1 us supply ramp stopped just after the end of the ramp with "timestep too
small" at the supply node. Replacing the kit's rppd and rhigh models by plain
resistors removed the stop, so the stiffness comes from those models. Gear
integration alone passed or failed with small changes of the netlist, while
gear with reltol=1e-4 passed at all three corners and both ramps. The startup
and kick benches use that setting.

8. Trim switches too resistive
==============================

Switches of 80/0.13 um had 10 to 12 Ohm on-resistance, about a fifth of one
52 Ohm unit. They are now 240/0.13 um, 2.5 to 3.0 Ohm in the circuit at tt,
slow and fast (make budget).

9. Bench faults
===============

The first supply-rejection run read 7.2 uA/V on the sinks because its ammeter
sat on the consumer side of the 1 pF wire load, so it counted the wire's own
displacement current. The ammeter now sits at the pin. The first compliance
run had its sink ammeters reversed, and the output-current guard voided the
run rather than passing it.

10. Sinks offset from the sources
=================================

The schematic first cut ran the sinks 0.92 % above the sources at tt and
1.8 % at fast (dc bench, no mismatch). The sink output devices sat 16 mV
(tt) and 25 mV (fast) above the reference diode MNR in Vds. The lv NMOS
changes its current by 0.055 %/mV (tt) to 0.065 %/mV (fast) of Vds at these
levels. Part of the offset came from the vcn replicas, where MPBS had no
cascode and ran at 0.73 V Vsd, and MNB2 had 8.3 um fingers against the 10 um
of MOC. The rest comes from the cascodes' Vgs, which falls as their drain
rises, while the reference cascode sat at its own Vgs and the sink pins at
VDD less the consumer's Vsg. A longer cascode hardly changes this, so the
effect does not look like short-channel barrier lowering. Three changes
were tried on schematic netlists, each judged by the sink to source offset
at tt, slow and fast:

* The sink cascodes on vnrt, the top of the reference stack, with MNRC equal
  to MOC and no replica: +0.41 %, -0.07 %, +1.24 %.
* The same with cascodes of 200/4 um: +0.38 %, +0.01 %, +1.14 %. With
  mirror devices of 192/8 um as well: +0.29 %, +0.03 %, +1.86 %, worse at
  fast, where the longer mirror runs at a lower Vgs.
* MNRC draining at z, I RSH above vnrt, with MNRD closing the diode: +0.10 %,
  -0.43 %, +0.77 % at 80/20 um, -0.21 %, -0.70 %, +0.17 % at 100/20 um, and
  -0.06 %, -0.57 %, +0.46 % at 90/20 um.

The last, at 90/20 um with 0.5/115 um of rppd, is built. No fixed shift
brings all three corners within 0.3 %, because the sink pin moves from
0.48 V at slow to 0.97 V at fast and the sink output resistance (about
2.4 MOhm at fast) would have to double. The item stays open.

11. Supply coupling at 1 MHz through vcp and vpf
================================================

psr_1mhz read 3.35 to 3.63 uA/V on the sources at slow. An .ac run with
the supply as input put 12 % of the ripple between VDD and vcp, and 0.57 %
between VDD and vpf. vcp is driven through RP and the MPB diode (about
37 kOhm) and carries about 0.5 pF of gate and wire load to ground, so it lags
the supply at 1 MHz and moves the source devices' Vsd. The 60 fF wire
estimate on vpf to VSS, against 10.6 pF to VDD in the filter, leaves a
fraction of the ripple on the source gates, which alone gave 2.1 uA/V. With
both routes shielded by VDD and a 2.6 pF MIM from vcp to VDD in the bank the
figure is 1.42 uA/V at slow on the schematic.

12. Fallback operating points in mismatch runs
==============================================

With the DC-solution guard in place, one sample of 300 at slow (schematic)
and one of 30 at tt (cells extracted) were voided. In both, gmin and source
stepping failed, and ngspice's 10 us transient operating point left 82 mV
and 23 mV across the filter resistors, whose time constant is 3 to 4.4 us.
The fallback now runs for 200 us (``[spice] init`` in signoff/mudgm.toml and
the trim bench's own decks), and both samples settle to 0.05 mV.

13. Resistors missing from the extracted layout
===============================================

Magic's GDS left out EXTBlock (111/0) over the rppd bodies although the
installed cifout has the rule, so the extraction saw no resistor. The
layout scripts draw it through the top cell's ``MASKHINTS_EXTBLOCK``
property, over the resistor poly grown by 0.18 um. The kit's DRC deck does
not report the missing layer, so its presence is checked in the GDS.

14. Layout rule failures while drawing
======================================

The first layouts failed the kit's DRC on the following, each fixed in the
script:

* pSD.i and pSD.j at every gate end of transistors drawn without bottom gate
  contacts, whose guard ring then sits too close. The default gate contacts
  are kept at both ends, and sources and drains drop on Metal3 across the
  gate bar.
* M2.b where full-length source and drain vias ended 0.105 um from a joined
  gate bar. Via coverage is 60 %.
* M1.b on the 0.15 um start-up pull-down devices, whose full-length gate
  contact left Metal1 0.16 um from the terminal pads. The contact covers 90 %
  of the gate.
* M2.d and M1.d on unused PCell terminal pads. Vias are left off where no
  Metal2 is needed.
* LU.a in the core, where a single n-well tie left the cascode row more than
  20 um away. A second tie runs under the cascode row.

15. Cold operating point of the model sweep at ff and 0 C
=========================================================

The first model bench ran one ``dc`` sweep per code, from 0 C and 1.08 V
upwards. At fast (ff, bcs) the cold operating point of code 1 at 0 C and
1.08 V failed gmin and source stepping, ngspice fell back to a transient
operating point, and the sweep then lost its whole 1.32 V leg without an
error. Each code now starts from a cold point at 27 C, which every corner
solves, and walks to 110 C and down to 0 C in steps of 20.75 C and 13.5 C.
The bench counts the rows of each sweep and fails on a short one.

16. A dead generator found alive by the model sweep
===================================================

The first case for the dead-state test removed the start-up and set
``.nodeset`` at the all-off state, as the dc bench does. The ``dc`` sweep of
the model bench still found the live state at every point, so the case
tested nothing. The case now clamps vp to vdd and vn to vss through 1 ohm in
place of the start-up, which holds every output below 0.02 uA.

17. Void budget figures read as numbers
=======================================

``make budget`` stopped on a void figure only where signoff sim printed
"= void", but signoff sim prints a voided figure as ``NAME=none``, so a void
figure would have gone into runs/budget.txt. The driver now stops on both
forms. runs/budget.txt holds no void figure.

18. Supply coupling at 1 MHz at the ss/bcs crossing
===================================================

``make crossings`` read psr_1mhz of 2.82 uA/V on the sources at ss with bcs
resistors, 0 C and 1.08 V (code 5), against 1.49 uA/V at slow. An .ac run
put 7.8 % of the ripple between VDD and vcp at both corners, so the coupling
to vcp was unchanged and the sources were more sensitive to it. The bcs drop
across RP1 to RP3 is the smaller one and leaves MPO0 and MPO1 nearer triode,
which is taken as the reason. vn carried 2.3 % of the ripple, which MNB in
the cascode bias turns into a current through RP1 to RP3, and this is taken
as the source of the vcp ripple. Three attempts were run on the crossing:

* The filter resistor of the source gates (RP, rhigh) doubled in length
  to 140 um: 2.73 uA/V, so the source gates were not the path.
* A second 2.6 pF MIM from vcp to VDD: 2.12 uA/V, vcp ripple 5.7 %.
* A third 2.6 pF MIM (CPC to CPC3, 7.9 pF): 1.66 uA/V, vcp ripple 4.4 %.

The bank now holds CPC to CPC3. At the locked corners psr_1mhz is at most
1.31 uA/V (fast), and every crossing of runs/crossings.txt meets it.

19. Fallback operating points with ringing ammeters
===================================================

After CPC2 and CPC3 were added, ``make mismatch`` stopped at slow sample
298, whose gmin stepping, source stepping and 200 us transient operating
point all failed. With a 300 us fallback and a 100 us supply ramp, or with
a 10 ns first step, the fallback finished with both filter drops near
0.02 mV and the source pin within 0.01 mV of the DC solution that a
``.nodeset`` run found. The source ammeter still read 19.71 uA and
17.78 uA where the consumer carried 17.46 uA, so the filter-resistor test
passed a point that was not a DC solution. The difference is current in the
1 pF wire capacitor left by the trapezoidal steps at the end of the
fallback, since with ``method=gear`` the same fallback reads 17.465 uA on
the ammeter and in the consumer. Every configuration now sets
``method=gear``, and the mismatch bench also voids a sample whose ammeters
and consumer drain currents disagree by 200 nA (1 %) or more. At a DC
solution they agree within Newton's tolerance, at most 62 nA over the 900
samples of ``make mismatch``. A first limit of 1 nA voided six of those
samples, each solved by gmin stepping. tests/dc_solution.test forces a 200 us trapezoidal fallback at
tt and sees 3.0 uA of disagreement void all three pair figures.

20. Trim taps as resistive as a unit in the first drawn core
============================================================

The first drawn core reached each Rs tap through one Via1 and one Via2 cut
and long Metal2 and Metal3 runs, because the four trim switches sat in a
row beside Rs rather than under their taps, and the common source s was fed
from one end of the pair row. Extraction with capacitance only could not
show it. With the core extracted with wire resistance as well (``parasitics
= "rc"`` in signoff/mudgm.toml), ``signoff sim signoff/mudgm.toml trim
--corner tt`` on that drawing gave 19.21 uA at code 8, picked code 10, and
its steps ran from 0.863 % to 4.508 %. The core was redrawn: each switch
right under the joints that it shorts, every tap on a pad with a Via1 array,
the right tap of each segment on a Metal3 plate with Via2 arrays over its
switch, the pair as a two-dimensional common centroid fed from the centre.
On the redrawn core the trim bench picks code 8 at tt, and every tap path
extracts under 1.6 ohm (``make paths``, runs/paths.txt). The core stays
extracted with wire resistance in signoff/mudgm.toml and
signoff/mudgm_core.toml.

21. The bottom end of Rs over 2 ohm in the redrawn core
=======================================================

In the first redraw the bottom of Rs reached MN1's sources through a
1.1 um pad with one Via2 array over the pad, a 2.4 um Metal3 trunk and two
1.8 um Metal2 bands on which each MN1 source strip took four Via1 cuts.
``make paths`` read 2.875 ohm against 2 ohm (rs_bottom, rc extraction,
both ends of the path counted as ``make paths`` counts them). Attempts,
each read by ``make paths``:

* Metal2 and Metal3 over a 3.4 um by 5 um region beside the pad, with a
  Via2 array over all of it: 2.724 ohm.
* The pad's Metal1 and Via1 array extended down between the two Rs rows:
  2.681 ohm. The unit's own head contacts (14 poly contacts, about
  1.07 ohm) stay in every end of Rs.
* The Metal3 trunk widened from 2.4 um to 6.2 um, with the Via2 region
  under it: 2.282 ohm.
* Metal3 over both v1 bands with Via2 along their length, broken where the
  s, g and c trunks cross: 2.178 ohm.
* Over each MN1 unit the s band narrowed to 0.8 um so that the v1 band
  reaches 4.1 um down and each MN1 source strip takes ten Via1 cuts:
  1.999 ohm, with rs_top rising from 1.896 to 1.907 ohm.

The first extension of the Metal2 and Metal3 region came 0.20 um from the
lower row's tap pads (M2.b and M3.b, 0.21 um) and was moved 0.05 um up. The
first taller v1 bands touched the s band beside each MN1 unit and shorted s
to VSS in LVS; the s band now stops 0.6 um short of the v1 band there.

22. The 10 ms ramp bench timed out with the core extracted with resistance
==========================================================================

With the core extracted with wire resistance as well as capacitance (about
3,700 resistors in the extracted netlist) the 10 ms supply ramp of
bench/ramp.sp, held to a 0.2 us maximum step, had not finished at tt after
the bench's 10 minutes, and rows startup_ramp_10ms, startup_ramp_10ms_alive
and kick_rearm gave no value in the clean-clone CI run. A 1 ms ramp on the
same netlist took 110 s at a 0.2 us step and 28 s at a 1 us step, with the
same figures (20.0936 uA at tt, settle 0 %, no re-arm). The bench now holds
a 1 us maximum step; ``signoff sim signoff/mudgm.toml ramp --corner tt``
then takes 2 min 34 s and gives 20.094 to 20.108 uA, settle under
0.0001 % and no re-arm (rc-extracted core).

23. Operating point lost with the long PD input stage on awake
===============================================================

The first power-down input was two inverters: the long input stage
(0.3u/4u) drove awake, which gates every PMOS park, and a 0.3u/0.5u
inverter drove sleep. With PD low, the DC sweep of the compliance bench
at slow (schematic, no transient fallback) lost dynamic gmin stepping,
true gmin stepping and source stepping, and its transient fallback left
the filter nodes unsettled, so both compliance rows gave no value in the
cascode bias's own configuration. With awake and sleep driven by ideal
sources the same deck converged by dynamic gmin stepping. gmin pulls the
weakly driven awake towards VSS, which turns the PMOS parks on and holds
the generator in its parked state along the gmin path. A third inverter,
MPDAP (1u/0.13u) and MPDAN (0.5u/0.13u), now drives awake from sleep, and
the long stage drives only the internal net active. The compliance deck at
tt, slow and fast and the dc deck at every corner then converge by dynamic
gmin stepping (schematic).

24. "Timestep too small" while the PD input stage switched
==========================================================

The power-down benches stopped on "timestep too small", trouble with node
vdd, while PD crossed the input stage's threshold, mostly with the 10 us
PD edge and at a time that moved with any change to the netlist. Each of
these changes made some failing runs pass and others fail (schematic, ss
and tt): a 100 pF decoupling capacitor on vdd, a 0.1 us maximum step,
reltol of 1e-5, itl4 of 100, a Schmitt-trigger input stage and a longer
second inverter. Second-order gear was the common factor: backward Euler
(maxord=1) passes all 29 power-down, ramp, brown-out and trim-loading runs
at tt, slow, fast and slow_hot on the schematic, and the power-down bench
at tt with the core, start-up and cascode bias extracted. The four benches
now run backward Euler with a 0.2 us maximum step and no added capacitor.

25. The 10 ms ramp stopped at slow once the PD input stage was added
====================================================================

In the clean-clone CI run after the power-down mode was added, the 10 ms
ramp of bench/ramp.sp stopped at slow on "timestep too small" at node vdd,
5.3 ms into the ramp with the rail near 0.6 V, and its three rows gave no
value (1 us maximum step, core extracted with wire resistance). The start-up
kick toggles about 380 times at slow while the rail rises from 0.19 to
0.66 V (schematic, the same before the power-down mode), and each toggle
forces short steps. Attempts, each on the deck and netlists of that run:
backward Euler (maxord=1), as in the power-down benches, passed at tt but
had not finished at slow after the bench's 10 minutes; a 1 us step stopped
again at 5.30 ms; a 2 us step passed at slow in 243 s on one extraction of
the core but stopped in the next clean-clone CI run at 7.50 ms, where the
loop regenerates out of its vcp-high state with the rail near 0.81 V. On
that run's own deck, a shunt capacitance of 1e-16 F on every node passed
and one of 1e-15 F stopped at 7.50 ms, backward Euler at a 10 us step
stopped too, and backward Euler at reltol 3e-4 passed in 480 s. Backward
Euler at reltol 1e-3 with a 2 us step passed at slow in 103 s on that
deck and in 150 s on the earlier extraction, and at tt and fast in 80 and
70 s, with the same figures as the tighter runs (18.179 to 18.286 uA at
slow, 20.093 to 20.107 uA at tt). The bench now runs that way.

26. Every output 36 % high with the source mirrors in 16 fingers
================================================================

The first drawing of the bank split MPR, MPO0 and MPO1 (164u/1.5u) into 16
fingers of 10.25 um, so that the source row fitted under the MIMs, while MP1
and MP2 in the core keep 8 fingers of 20.5 um. The lv PMOS model gives
narrow fingers more current at the same W/L: at a Vsg of 0.45 V and a Vsd
of 0.6 V (tt) a 164u/1.5u device carries 48.95 uA in 8 fingers and 63.47 uA
in 16. MPR and the output sources therefore copied MP1 with a gain of about
1.3, and every output read 27.1 to 27.2 uA at tt and code 8 (dc bench,
schematic). The three devices are back to 8 fingers of 20.5 um, exactly as
MP1 and MP2, and the bank keeps its 64 um height because the source
cascodes now sit beside the taller mirror row instead of under it. The dc
bench reads 19.88 uA at tt on the schematic and 20.09 to 20.11 uA with the
leaves extracted.

27. The top's first routes shorted vdd to vss
=============================================

The first drawing of the top took the core's right edge from the box of its
vss label, which covers only 0.4 um at the core's left corner, so the
channel between the core and the filter was placed inside the core. The
Metal3 drops of vp, awake and sleep then ran down through the core and the
start-up, and LVS reported vdd and vss shorted. A trace of the metal
connectivity of the GDS found the drops. The top now takes every cell edge
from the leaf's bounding box and uses the label boxes only for the ports.

28. Via stacks under the minimum metal area in the top
======================================================

The top's first DRC run found 34 pads of Metal2 to Metal4 in its via stacks
under the minimum area of 0.144 um2 (0.3 um squares) and seven places where
the vdd shield beside vpf came 0.2 um from the bank's Metal3 pins. The
middle metals of each stack are now 0.4 um squares, and the tracks between
the filter and the bank moved 0.3 um towards the filter.

29. Metal1 area and spacing at the bank's gate straps
=====================================================

The bank's first DRC run failed minimum Metal1 area (M1.d) on the unused
top gate pads of the source cascodes (0.074 um2) and on a spare pad of
MPDVNRT, and Metal1 spacing (M1.b) where 0.42 um via pads on the gate
straps came 0.15 um from the ends of the source strips. The cascode gates
are now strapped on both sides, the spare pad is widened, and the Metal1
pads on the straps are 0.3 um wide.

30. The path reader could not measure the bank's rails
======================================================

tcl/paths.tcl refused the bank's rc extraction, because it held cap_cmim
devices, and a path from the reference to an output shared the node of
their common source strip. The reader now skips cap_cmim, and the bank's
paths in layout/mudgm_bank.paths run from each device's sources to the
rail's star point, named by its label with the port selector.

31. The forced-fallback test stopped once the top's loads came in
=================================================================

tests/dc_solution.test forces ngspice's transient fallback in place of the
dc bench's operating point, to show that the bench voids an unsettled
point. With the routing loads of the drawn top in spice/mudgm.spice, its
2 us transient stopped on "timestep too small" in the starved state and
printed no output to void (tt, schematic leaves); with the estimated loads
before them it ran. Transients of 1, 1.5, 2.5 and 3 us run to the end and
are voided. The test now forces 1 us, and its check is unchanged.

32. The 10 ms ramp stopped again with the whole generator drawn
===============================================================

In the clean-clone CI run with all five leaves extracted and the top's
routing loads, bench/ramp.sp (backward Euler, reltol 1e-3, 2 us maximum
step) stopped on "timestep too small" at node vdd at tt, 5.55 ms into the
ramp with the rail near 0.67 V, and at slow at 7.50 ms, and its three rows
gave no value there; fast passed. Attempts on the same netlists, each run
at tt and slow with ``signoff sim``: backward Euler with a 1 us step passed
at tt and stopped at slow at 7.50 ms; backward Euler with a 5 us step
stopped at both; trapezoidal integration with a 2 us step passed at tt and
stopped at slow at 4.70 ms; second-order gear at reltol 1e-3 with a 1 us
step passed at tt and fast and stopped at slow at 7.50 ms. Second-order
gear at reltol 1e-3 with a 2 us step passed at tt, slow and fast (20.093,
17.654 and 27.412 uA 50 us after the ramp), and the bench now runs that
way.

The next clean-clone run extracted the cells afresh, and the bench stopped
again at slow at 7.50 ms while tt and fast passed (20.09 and 27.41 uA, no
kick edge). A record of the nodes up to the stop shows the state there: the
rail at 0.81 V, vp at 15 mV, vcp falling from 0.47 V, the outputs near
1.5 uA and the start-up's sense already high, so the kick is off and the
core leaves its starved state through the slow cascode-bias loop, whose
regeneration speeds up sharply at 7.50 ms. On that run's netlists and on a
second extraction, at slow: second-order gear at reltol 3e-4 passed on
one and stopped on the other (and stopped at tt on both); a 0.5 us step,
itl4=100, rshunt of 1e12 ohm, abstol of 1e-11 with vntol of 1e-5, a later
tstart and a 100 pF capacitor on the rail each stopped at 7.50 ms. No
integration passes at slow on both extractions, so the three rows of the
10 ms ramp stand in signoff/pending. A cure in the circuit (the sense copy
that reads the starved core as running while the rail is low) would
change the start-up and was not attempted. The final clean-clone run
stopped at tt as well, 5.56 ms into the ramp, and ran at fast.

33. Supply rejection at the ss/bcs crossing with the filter drawn
=================================================================

``make crossings`` on the whole drawn generator gives 2.70 uA/V of source
current per volt of supply at 1 MHz at ss with bcs passives, 0 C and
1.08 V (code 4), against the stretch limit of 2 uA/V and 1.78 uA/V with the
filter and bank schematic. ``signoff sim`` of the psr bench there, with
one leaf extracted at a time and the others schematic, gives 1.62 uA/V with
none extracted, 1.77 with the core, 1.78 with the bank and 2.38 with the
filter. The source mirrors' gate vpf must follow VDD through its 10.6 pF of
MIM, and any capacitance from vpf to another node divides that. The
filter's extraction holds 18.5 fF from vpf to vss and 9.8 fF from vpf to
vnf, from the vpf track that crosses the vnf column along the bottom band
and from the facing edges of the two columns' plates; on the schematic,
18.5 fF from vpf to vss alone raises the figure from 1.62 to 2.07 uA/V and
9.8 fF from vpf to vnf to 1.86 uA/V. Moving the routing loads of vp, vcp
and vpf from VSS to VDD lowers it only to 2.60 uA/V. The fix is in the
filter's drawing (a vdd-shielded vpf crossing and a vdd guard between the
columns) and is not made yet, so the crossing stands in signoff/pending.
The CI corners meet the row (at most 1.75 uA/V, at fast).

34. The hv first cut carried the lv sizes
=========================================

The first mudgm_hv leaves were mudgm's with sg13_hv devices swapped in at
the same sizes. The dc bench gave 26.8 uA from the all-off state at tt and
code 8, and the operating point from the starved state stopped on
"Transient op failed, timestep too small". The hv devices need about twice
the lv overdrive at a third of the oxide capacitance, so the lv sizes put
the core far from 20 uA. The fix was a design of its own: 160u/1u NMOS units
at gm/Id 21 (tt), a 120u/3u PMOS mirror at gm/Id 9 and a cascode bias whose
drop sets 0.36 to 0.53 V across the PMOS mirrors.

35. The hv core gave 17.3 uA with mudgm's Rs unit
=================================================

With the 160u/1u NMOS units and mudgm's rppd unit of 5u x 0.73u, the core
gave 17.3 uA at tt and code 8 (schematic). The hv NMOS at gm/Id 21 sits
further from weak inversion than the lv pair, so the same Rs sets less
current. The unit was shortened to 5u x 0.6u (about 45 ohm), which gives
20.37 uA and keeps the 56-unit string and its trim segments that the model
counts.

36. A fast mismatch sample lost its operating point
===================================================

With the new core and the first-cut start-up, sample 29 of 30 at fast had
no operating point: gmin stepping failed, source stepping left NaN on the
Rs nodes, and the transient fallback stopped on "timestep too small". The
start-up's sense copy (41u/1.5u and 27.5u/0.5u) no longer copied the core's
new MP1 and MPC1, so it sat at another Vsd and its cascode starved. With the
copy at a quarter of MP1 (30u/3u) and MPC1 (30u/0.5u), 40 of 40 fixed seeds
converge at tt and at fast.

37. The first level shifter drew 10.6 uA with PD high
=====================================================

The first PD shifter carried an always-on pull-down (hv 0.3u/10u, gate on
VDDH) on its output pdh. Its loads were 0.3u/4u, so the pull-down
out-pulled MSHP2 with PD high and the latch sat half-flipped, drawing
10.6 uA at tt against the 1 uA power-down row. The pull-down MSHK now takes
the latch's other node (active) on its gate, so it conducts only while pdh
is already low, and the loads are 0.3u/10u against 2u/0.45u inputs (16 to 1
at ss, 0 C, VDDL 1.08 V and VDDH 3.63 V). With PD high the supply current is
0.06 nA at tt and 7.7 nA at fast. A VDDH ramp without VDDL lifts active
through MSHP1 and so sets PD low. A dip of VDDL with PD high leaves the
latch holding PD high, so the outputs stay off through the dip and follow
PD once VDDL returns (rows vddl_dip_off and vddl_dip_wake).

38. A trim drive put -8 V on the trim pins
==========================================

The first VDDL benches drove each trim bit from a B source whose
expression held a brace parameter expression. ngspice pastes a {...}
expression into a B-source expression without parentheses, so the bit
weight bound wrongly and the pins sat at -8, -4 and -2 V at code 8. Each
bit is now its own .param, and the B source multiplies the rail by that
single parameter.

39. A chain device saw 4.28 V at fast
=====================================

With every device of the start-up's 24-device chain gated by awake, the
channel charge of the chain pulled its inner nodes to -0.65 V when PD rose,
while sense went to VDDH, so MSD1 saw 4.28 V from drain to source at fast.
Only MSD1 now takes awake, and MSD2 to MSD24 have their gates on VDDH. The
largest drain-source voltage in the chain is now VDDH.

40. Code 0 without VDDL runs below 16 uA at slow
================================================

The VDDL-absent row first asked for 16 uA at code 0. At slow, code 8 gives
17.26 uA and code 0 gives 0.83 of that, 14.40 uA, so the row failed on a
live generator. The floor of the row is now 13 uA, 0.83 of the 16 uA that
row function holds at code 8, which still parts a live generator from the
dead state (a few nA) and the starved state (about 1 uA). The planted fault
shifter_pulldown_side still gives 3e-8 uA there.

41. One deck for two generators
===============================

The shared decks first chose the generator with an .if block on the
corner's vddl. In a run of mudgm_hv, ngspice stopped on "unknown subckt"
for mudgm_core: it expands the subcircuits of both branches before it drops
the false one, and a run of one configuration holds only its own leaves.
Every deck therefore includes the schematic leaves of both generators
(build/xschem/mudgm_leaves.spice and mudgm_hv_leaves.spice), of which
signoff replaces those its configuration lists. The dead branch also drew
mismatch samples, which moved mudgm's 30-sample sigmas from 0.589 to
0.518 % between sinks. mudgm's branch now comes first in each block, so its
draws are those of a deck without the variant (0.588 %), and every other
figure of mudgm moved by less than 0.05 % at tt.

42. The release bench voided its own crossing
=============================================

The release bench first voided its ratio unless every output carried
16 uA. At the start-up's crossing (ff, wcs passives, 0 C, VDDH 3.63 V,
code 0) the outputs carry 14.29 uA, so ``make crossings`` stopped on a
void figure of a live generator. Below code 8 the bench's floor is now
13 uA, as in the VDDL-absent row (note 40), and 16 uA at codes 8 to 15. The
crossing then gives a release ratio of 5.31, with 3.57 uA in the sense copy
against 0.67 uA in the chain.

43. A slow VDDH ramp without VDDL came up parked
================================================

With VDDL held at 0 through a 10 ms VDDH ramp, the fast corner (ff,
110 C, 3.63 V) came up with pdh high and every output at 0.0002 uA
(``signoff run signoff/mudgm_hv.toml``, rows vddl_absent_alive, _awake and
_sleep). Without VDDL both shifter inputs are off, and the cross-coupled
pair's state is a race. The pull-down MSHK has active as its gate, so it
helps only once active is up; on a slow ramp leakage and the coupling of
each node to VDDH decide, and pdh, whose buffer and MSHP1 gates tie it to
VDDH, won between 0.43 and 0.58 V of VDDH. An off PMOS leaker alone
(MSHL, 2u/0.4u, gate at VDDH, into active) set the race right at fast but
not at slow, where at 0 C the leakages are too small against the
capacitive coupling and pdh again won near 0.9 V. The fix adds MSHL and
two 40 um2 MOS capacitors, MSHCA from active to VDDH and MSHCB from pdh to
VSS, ten times pdh's own gate area to VDDH. Active then follows VDDH from
the start of the ramp at slow, and leaks up at fast. Every VDDL sequencing,
power-down and brown-out row is met at tt, slow and fast with 1 us,
100 us and 10 ms ramps. With PD high the three draw only MSHL's off
current. A 30-sample mismatch run of the 10 ms ramp without VDDL, made
with signoff sim on a configuration that adds samples = 30 to the
vddl_absent_alive row and that is not kept, found every sample alive, at
least 13.73 uA at slow and 22.91 uA at fast, with awake at VDDH. The planted fault shifter_pulldown_side is no longer caught,
because the latch now comes up with PD low with MSHK on either side; it
stays in as a listed miss, and the chain left at the lv length
(chain_lv_length) is the variant's caught fault, with 1.31 uA against the
1 uA of startup_idle at tt.

44. The kick bench stopped at a crossing of mudgm_hv
====================================================

With the shifter's coupling devices of note 43 in place, the kick bench of
``make crossings`` at ss with bcs passives, 2.97 V, 0 C and code 3 stopped
on "timestep too small" at node vdd 0.28 us after the 1 us ramp. Backward
Euler ran through, but made mudgm's kick runs half as long again (75 s
against 49 s at tt, extracted). The bench now bounds the step to 0.2 us
with second-order gear, as the VDDL benches do: the crossing runs and
gives 0.343 uA, and mudgm's run takes 19 s at tt, with the same figure to
six digits at every corner.
