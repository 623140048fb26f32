..
   ---------------------------------------------------------------------------
    design_failures.rst    design failures met, with cause and fix
   ---------------------------------------------------------------------------

###############################
mudgm design failures and fixes
###############################

Each note below records a failure seen in simulation while the first cut was
designed, its cause and the fix that went into the circuit or bench. Figures
come from schematic netlists with the kit's ngspice models.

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
