..
   ---------------------------------------------------------------------------
    error_budget.rst    noise, accuracy and supply budgets by block
   ---------------------------------------------------------------------------

##################
mudgm error budget
##################

The budget splits noise, accuracy after trim and supply sensitivity among
the blocks. Core, noise and temperature figures come from ``make budget``
(runs/budget.txt) on the schematic netlists. Row figures come from the
clean-clone CI run of ``signoff run signoff/mudgm.toml`` and the
``make crossings`` run made before the filter, the bank and the top were
drawn, with the core, start-up and cascode bias extracted, the filter and
bank schematic and the slow corner at code 12; they were not renewed here.
The rows of the whole drawn generator are in the datasheet's Section 3.
Slow is ss with wcs passives at 0 C and fast is ff with bcs passives at
110 C. In ``make budget`` slow and fast run at the codes that the trim bench
picks at 27 C on the core extracted with wire resistance (11 and 4) unless
code 8 is stated. Sections 1 to 5 are mudgm's; Section 6 is the budget of
the 3.3 V variant mudgm_hv, on its schematic.

1. Core operating point
=======================

The square-law current of the beta multiplier is
Iout = 2/(unCox (W/L)N Rs^2) (1 - 1/sqrt(K))^2, which gives gm1 Rs = 1 and
I ~ Rs^-a with a = 2 for K = 4. In weak inversion gm1 Rs = ln K = 1.386 and
a = 1. The simulated values are given below, with a taken from the codes on
either side of the corner's code.

========  ======  ==========  ========  ========  ======
Corner    Code    gm1/Id      Rs        gm1 Rs    a
========  ======  ==========  ========  ========  ======
tt        8       22.1 /V     2493 Ohm  1.094     1.210
slow      11      24.7 /V     2521 Ohm  1.094     1.207
fast      4       15.9 /V     2478 Ohm  1.066     1.229
========  ======  ==========  ========  ========  ======

gm1 Rs stays within 2.7 % over the corners, so gm1 follows 1/Rs. The
exponent a of 1.2 sets the trim steps of section 3. MN1 runs at gm/Id of 22
at typical and 16 at fast, the weak end of moderate inversion.

2. Current over corners and temperature
=======================================

The current of output 0 (a sink) at the corner's supply is listed below, at
code 8 and at the trimmed code. It rises with temperature by about the weak
inversion law, about 52 % from 0 to 110 C at a fixed code.

==============  ======  ========  ========  =========
Process, R, C   Code    0 C       27 C      110 C
==============  ======  ========  ========  =========
tt, typ         8       17.79 uA  19.87 uA  27.09 uA
ss, wcs         8       16.22 uA  18.12 uA  24.64 uA
ss, wcs         11      17.47 uA  19.53 uA  26.61 uA
ff, bcs         8       19.49 uA  21.78 uA  30.00 uA
ff, bcs         4       17.71 uA  19.77 uA  27.20 uA
==============  ======  ========  ========  =========

At code 8 the fast corner gives 30.00 uA against the 30 uA top of the
function row, and the trimmed code brings it to 27.20 uA. The code-8 spread
at 27 C is -8.8 % to +9.6 % over these corners. The crossings ss with bcs,
ff with wcs, ff with bcs and ss with wcs at 1.08 V trim to codes 4, 11, 4
and 11.

3. Accuracy after trim
======================

Each output must lie within 4 % of 20 uA after trim at 27 C. The trim bench
picks the code nearest 20 uA on ISNK0, and every other output follows it.
The contributions below are the simulated ones.

===============================  ========  ====================================
Contribution                     Budget    Simulated
===============================  ========  ====================================
Trim resolution, half a step     1.5 %     steps 2.0 to 2.9 %, so at most 1.46 %
Sink against source, systematic  1.0 %     -0.12 % tt, -0.64 % slow, +0.43 % fast
Switch on-resistance drift       0.5 %     Ron 2.5 to 3.0 Ohm, at most 0.07 %
Margin                           1.0 %     1.83 % left at the worst corner
Total                            4.0 %     worst output 19.74 uA (-1.3 %)
===============================  ========  ====================================

The sink-to-source offsets are the means of 300 mismatch samples
(``make mismatch``, runs/mismatch.txt, schematic). They come from the NMOS
output cascodes, whose Vgs falls as the sink pin rises, and the pin sits at
VDD less the consumer's Vsg (note 10 of design_failures.rst). Over the trim
range the code-0 and code-15 currents are 0.833 and 1.207 times the code-8
current at typical.

4. Supply sensitivity
=====================

The output current may change by 2 % over 1.08 to 1.32 V. The core current
is read from node s (I Rs), the outputs from the supply bench, with the
consumers on the swept rail.

===================================  ========  ============================
Contribution                         Budget    Simulated, worst corner
===================================  ========  ============================
Core line regulation                 0.6 %     0.53 % (slow)
Output Vds through the consumer      0.4 %     0.46 % on the sinks (slow)
Cascode bias tracking                0.3 %     0.02 % (sources over core)
Start-up leakage into vn             0.2 %     0.12 nA at fast, negligible
Total, sinks                         2.0 %     1.00 % (slow)
Total, sources                       2.0 %     0.55 % (slow)
===================================  ========  ============================

5. Noise
========

Each output may carry 25 nA rms from 10 kHz to 10 MHz. The split below is
the integrated output noise by block from .noise contributions at the fast
corner, code 4, summed in quadrature. The split of the kit's OSDI devices
uses their component lines, because the per-device totals that ngspice
prints for them are not rms values.

=======================  ========  ===========  =============
Block                    Budget    Sink         Source
=======================  ========  ===========  =============
Output mirror, cascode   10 nA     7.22 nA      10.65 nA
Filter resistor          9 nA      5.74 nA      7.74 nA
Core and sink reference  14 nA     4.83 nA      4.29 nA
Cascode bias             3 nA      0.03 nA      0.42 nA
Start-up                 none      0.04 nA      0.03 nA
Consumer and bench       none      0.10 nA      0.05 nA
Total                    19.9 nA   10.42 nA     13.85 nA
=======================  ========  ===========  =============

The core and sink reference line is 4.33 nA from the core and 2.15 nA from
the reference branch on the sinks. The cascode bias line holds the vcp
decoupling capacitors of the bank as well. The sinks' cascodes take their
gate from the reference stack, so the cascode bias no longer reaches them.
``signoff run`` finds at most 13.92 nA over the three corners, on the
sources at fast.

6. mudgm_hv, the 3.3 V variant
==============================

The variant's budget comes from ``make budget VARIANTS=mudgm_hv``
(tcl/budget.tcl mudgm_hv, runs/budget_hv.txt) on the schematic netlists of
its five leaves and the estimated loads of spice/mudgm_hv.spice. Each
corner runs at the code that the trim bench picks at 27 C, 7 at tt, 10 at
slow and 4 at fast, and slow and fast run again at code 8. VDDH is 3.3 V at
tt, 2.97 V at slow and 3.63 V at fast; VDDL is 1.2, 1.08 and 1.32 V.

Core operating point and current
--------------------------------

=========  ======  ========  ========  ========  ======  ========  ========  =========
Corner     Code    gm1/Id    Rs        gm1 Rs    a       0 C       27 C      110 C
=========  ======  ========  ========  ========  ======  ========  ========  =========
tt         7       21.5 /V   2220 Ohm  0.946     1.185   18.06 uA  19.81 uA  25.45 uA
slow       8       23.5 /V   2329 Ohm  0.944     1.190   17.26 uA  18.92 uA  24.27 uA
slow       10      23.2 /V   2235 Ohm  0.941     1.197   18.13 uA  19.87 uA  25.47 uA
fast       8       16.4 /V   1991 Ohm  0.926     1.184   20.09 uA  22.04 uA  28.40 uA
fast       4       16.7 /V   2157 Ohm  0.931     1.172   18.25 uA  20.03 uA  25.84 uA
=========  ======  ========  ========  ========  ======  ========  ========  =========

The current is that of output 0 (a sink). gm1 Rs stays within 2.2 % over
the corners. The core sits at the weak end of moderate inversion as in
mudgm, and the current rises by about 41 % from 0 to 110 C at a fixed code,
against 52 % for the lv core. The locked corners run at code 8, where slow
gives 17.26 uA at 0 C and fast 28.40 uA at 110 C, both within the function
row.

Accuracy after trim
-------------------

===============================  ========  ====================================
Contribution                     Budget    Simulated
===============================  ========  ====================================
Trim resolution, half a step     1.5 %     steps 1.97 to 2.90 % (tt), so at
                                           most 1.45 %
Sink against source, systematic  1.0 %     -0.007 % tt, -0.012 % slow,
                                           +0.025 % fast
Switch on-resistance drift       0.5 %     Ron 2.53 to 2.95 Ohm against Rs of
                                           2.2 kOhm, at most 0.03 %
Margin                           1.0 %     2.5 % left at the worst corner
Total                            4.0 %     worst output 19.81 uA (-0.95 %)
===============================  ========  ====================================

The steps are those of the trim bench at tt (``signoff sim
signoff/mudgm_hv.toml trim --corner tt``). The sink-to-source offsets are
those of the budget's core bench at the picked codes; the means of 300
mismatch samples at code 8 (``make mismatch``, runs/mismatch_hv.txt) are
-0.008 %, -0.011 % and +0.020 %. The hv output stacks' higher output
resistance keeps the offset that mudgm's sinks show (note 10 of
design_failures.rst) under 0.03 %.

Supply sensitivity
------------------

The output current may change by 2 % over 2.97 to 3.63 V of VDDH.

===================================  ========  ==================================
Contribution                         Budget    Simulated, worst corner
===================================  ========  ==================================
Core line regulation                 0.6 %     0.092 % (fast, node s)
Output stacks through the core       0.4 %     0.054 % sinks, 0.055 % sources
                                               (fast, output over core)
Consumer on the swept rail           0.4 %     0.03 % (fast, supply bench less
                                               the fixed-rail outputs)
Total                                2.0 %     0.176 % (fast, supply bench)
===================================  ========  ==================================

The budget's core bench sweeps VDDH with the consumers on a fixed rail; the
supply bench sweeps the consumers' rail with it, and gives 0.112 % at tt,
0.093 % at slow and 0.176 % at fast.

Noise
-----

The split below is at fast, code 4, from .noise contributions summed in
quadrature, with each block's 1/f part beside it. The thick-oxide devices'
1/f noise is the variant's new term at the low end of the band.

=======================  ===========================  ===========================
Block                    Sink, total (of it 1/f)      Source, total (of it 1/f)
=======================  ===========================  ===========================
Output mirror, cascode   5.69 nA (0.57 nA)            6.09 nA (0.33 nA)
Filter resistor          3.27 nA (0.001 nA)           3.58 nA (0.002 nA)
Core                     2.36 nA (1.20 nA)            2.44 nA (1.22 nA)
Sink reference           0.94 nA (0.37 nA)            0.007 nA
Cascode bias             0.004 nA                     0.046 nA (0.029 nA)
Start-up                 0.006 nA                     0.007 nA
Consumer and bench       0.04 nA                      0.03 nA
Total                    7.04 nA (1.38 nA)            7.47 nA (1.26 nA)
=======================  ===========================  ===========================

The 1/f part is at most 1.38 nA of the 25 nA row, mostly the core's. At tt
(code 7) the totals are 5.82 and 6.33 nA, at slow (code 10) 5.33 and
5.86 nA.

Power-down supply current
-------------------------

With PD high, VDDH's current is split by the supply branch of each block
and VDDL's is given alone (``budget_hv_pd`` in runs/budget_hv.txt).

========  =========  =========  =========  =========  =========  =========  =========
Corner    Core       Start-up   Cas. bias  Filter     Bank       VDDL       Total
========  =========  =========  =========  =========  =========  =========  =========
tt        22.5 pA    1.6 pA     0.2 pA     0.007 pA   22.2 pA    0.25 pA    46.8 pA
slow      84 pA      245 pA     96 pA      36 pA      76 pA      0.008 pA   538 pA
fast      3.33 nA    0.70 nA    0.17 nA    0.009 nA   3.68 nA    0.07 nA    7.95 nA
========  =========  =========  =========  =========  =========  =========  =========

Every corner is far inside the 1 uA rows; the hv devices leave no floor like
the lv NMOS leakage of mudgm at fast.
