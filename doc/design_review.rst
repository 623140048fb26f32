..
   ---------------------------------------------------------------------------
    design_review.rst    review findings and the runs that cover them
   ---------------------------------------------------------------------------

#########################
mudgm design review table
#########################

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second set of cases came from a later
reading of the plan. A third round (R3) read the first cut as built, with a
300-sample mismatch run and supply ramps beyond the specification's two.
Every finding is listed below with its failing case, severity, the fix taken
and the test or run that covers it, with its outcome. Outcomes name the run
that made them. DR and R2 outcomes are from the schematic first cut. R3
outcomes are from the circuit with the core, start-up and cascode bias
drawn and extracted (capacitance only) and the filter and bank schematic,
unless a row says otherwise. A fifth round (R5) read the drawn core against
the kit's sheet and via resistances, and the plan of the power-down mode and
of the whole generator drawn. R5 outcomes are from the redrawn core
extracted with wire resistance and capacitance, the start-up and cascode
bias with capacitance only, and the filter and bank schematic, except
R5-6 to R5-8, whose outcomes are from the whole generator drawn: every leaf
extracted in signoff/mudgm.toml with the top's routing loads, and the macro
extracted flat in signoff/mudgm_top.toml, in the clean-clone CI run. A
sixth round (R6) read the plan of the 3.3 V variant mudgm_hv; its outcomes
are from the variant's schematic netlists with estimated wire loads.

1. Findings
===========

The table below holds one row for each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and outcome
   * - DR-1
     - Code 8 misses the 16 to 30 uA function row at slow and fast when the
       core sits at gm/Id 12 to 18.
     - serious
     - Core at the weak end of moderate inversion (MN1 at gm/Id 21 at
       typical). Slow and fast take the trim bench's code.
     - ``signoff run``: code 8 gives 16.3 uA at slow and 30.4 uA at fast, so
       the fast case is confirmed. The trim bench picks 11 at slow and 4 at
       fast, which give 17.6 and 27.6 uA (``signoff sim dc --at trim=N``).
       Row function stays pending until the locked corners take those codes.
   * - DR-2
     - A start-up that judges by vp misses the cascode-starved state.
     - serious
     - The start-up senses a cascoded 1/10 copy of the core current, and its
       kick raises vn and pulls vcp low until the copy flows.
     - dc bench from both dead-state nodesets: live at tt, slow and fast.
       Startup bench, 1 us and 100 us ramps: settled within 0.08 % at every
       corner and at both crossings. Without a working kick the core stays
       dead 50 us after the ramp (0.011 uA at tt). Note that ngspice's
       operating point leaves both dead states even with no kick, so the dc
       bench alone cannot show a dead state.
   * - DR-3
     - Max-only rows pass on a dead operating point, and signed changes fail
       on their sign.
     - serious
     - Every bench that rests on an operating point checks all six outputs
       first and prints its figures as void when one is below 16 uA. Sweep
       changes are magnitudes.
     - The guard voided the first compliance run, whose ammeters were
       reversed. Planted fault ``kick_phase`` (kick PMOS on the inverted
       phase) fails function_tt with 24.1 uA in ``signoff run``.
   * - DR-4
     - Output compliance fails at fast with output devices at gm/Id 12.
     - serious
     - Output mirrors at gm/Id about 20 with long channels, cascodes at a
       quarter of their inversion level, vcp drop in rppd, vcn from
       replicas of the sink stack (see note 3 of design_failures.rst). The
       replicas were later replaced by the shifted reference of R3-6.
     - Compliance bench at 1.08 V: sinks 0.43 to 0.52 %, sources 0.06 to
       0.18 % at tt, slow, fast and both crossings. Mismatch bench, 30
       samples: sigma 0.42 % (sinks), 0.53 % (sources), 0.68 % (sink to
       source).
   * - DR-5
     - The noise budget took the wrong share of the filter spectrum and the
       wrong pole.
     - serious
     - Every line budgeted at fast, about 10.6 pF per filter section.
     - Noise bench: at most 14.7 nA (sources at fast), 11.1 nA on the sinks.
       The block split from .noise contributions is in error_budget.rst.
   * - DR-6
     - Start-up settling against the filter time constant at slow.
     - serious
     - Filter time constant at most 3.3 us at typical and 4.8 us at slow,
       kept by a shorter rhigh.
     - Filter bench: 3.1 us at typical, 4.4 us at slow, 1.9 us at fast.
       Startup bench: 0.08 % at slow 50 us after the ramp, so no bypass
       across the resistors is needed.
   * - DR-7
     - Trim steps are not uniform, up to 3 % at code 15.
     - minor
     - 1.5 % of the accuracy budget for the trim, range checked at the
       crossings.
     - Trim bench step table at tt: 2.0 to 2.9 %, range 0.833 to 1.207
       times the code-8 current. ``make crossings`` trims ss/bcs to code 4
       and ff/wcs to code 12, both within the trim row.
   * - R2-1
     - An rhigh cascode drop grows at ff with wcs resistors at 110 C and
       leaves the sinks no margin at a crossing.
     - serious
     - The vcp drop is rppd, carrying a current set by the rppd Rs, so the
       drop follows kT/q and not the resistor corner. vcn uses no resistor.
     - ``make crossings``: sink compliance 0.52 % at ff/wcs, 110 C, 1.08 V
       and 0.51 % at ss/bcs, 0 C.
   * - R2-2
     - Crossings have no trim code and never run at 27 C, so trimmed parts
       go unchecked there.
     - serious
     - ``make crossings`` runs the trim search at 27 C at each crossing,
       then every bench at the picked code.
     - ``make crossings``: trim row met at both crossings (19.7 and
       20.3 uA), every binding row met at the picked codes. Recorded in
       runs/crossings.txt.
   * - R2-3
     - The model rows name no comparison points, so a model with wrong trim
       steps can pass.
     - serious
     - The model's figures are to be the worst error over all 16 codes,
       both supply ends and 0, 27 and 110 C, points outside its fitting set
       included. The simulated range is 0.833 to 1.207 times the code-8
       current, not 0.80 to 1.175.
     - Model bench in ``signoff run signoff/mudgm.toml``: worst error over
       the 96 points 1.04 % at tt, 0.96 % at slow and 1.42 % at fast. The
       planted faults trim_gate_swap (SW3 and SW2 gates swapped in the core)
       and model_trim_order (trim bits reversed in the model) fail the model
       rows with 18.7 % and 25.2 %.
   * - R3-1
     - The model grid falls under the 16 uA guard: slow codes 0 to 7 at
       0 C and tt codes 0 to 3 are live at 13.7 to 15.9 uA.
     - serious
     - The model bench judges every point against the dead states (each
       output above 5 uA) and the DC-solution test of R3-4 (both filter
       drops under 1 mV), and sweeps supply and temperature with ``dc``
       inside one ngspice run for the fitting set and one for the grid.
     - Model bench at tt, slow and fast: no void point. tests/model_dead.test
       clamps vp to vdd and vn to vss in place of the start-up, and the bench
       voids all 63 fitting points (0.02 uA and less) and fails.
       tests/model.test voids a dead and an unsettled point.
   * - R3-2
     - After trim the vcp drop follows the rppd corner, leaving MPOC 88 mV
       at ff with wcs resistors, 110 C and 1.08 V.
     - minor
     - The drop is 10 % shorter, three straight 19.5 um rppd segments
       (58.5 um, was 65 um), drawn as simulated.
     - ``make crossings`` (runs/crossings.txt): source compliance 0.061 %
       and sink compliance 0.74 % at ff/wcs, 110 C, 1.08 V, code 12. At
       ss/bcs, 0 C, code 5: 0.24 % and 0.47 %. Both met.
   * - R3-3
     - The start-up pull-down devices were 0.15/20 um, outside the lv
       model's 10 um length range.
     - minor
     - Eight 0.15/10 um devices in series, the same W/L.
     - Kick bench, start-up extracted: startup_idle 0.31 uA at tt, 0.22 uA
       at slow, 0.34 uA at fast (``signoff run signoff/mudgm_start.toml``).
   * - R3-4
     - A failed operating point (gmin and source stepping) falls back to a
       10 us transient and reads as a wrong figure with every output live.
     - serious
     - Every operating-point bench and the trim bench void their figures
       unless both filter resistors drop less than 1 mV (a DC solution
       leaves 0.03 to 0.11 mV). The fallback transient is lengthened to
       200 us, 45 time constants of the slowest filter, through ``[spice]
       init``. The fallback integrates with gear, and the mismatch bench
       also voids a sample whose ammeters and consumers disagree by 200 nA
       (design_failures.rst note 19).
     - tests/dc_solution.test forces a 2 us transient operating point and
       the dc bench voids all 12 outputs (207 to 224 mV across the filter),
       and forces a 200 us trapezoidal one in the mismatch bench, which
       voids all three pair figures (3.0 uA of ammeter disagreement).
       Before the fallback was lengthened, ``make mismatch`` voided slow
       sample 121 (82 mV) and ``signoff run`` voided tt sample 19 (23 mV).
       After it, ``make mismatch`` (runs/mismatch.txt) voids none of 300
       samples at tt, slow or fast.
   * - R3-5
     - With a 10 ms ramp the kick toggled 564 times below 0.5 V at slow and
       the transient stopped on "timestep too small".
     - serious
     - The startup and ramp benches take a 0.2 us maximum step. A 10 ms
       ramp is a row of signoff/mudgm.toml at every corner, with the kick's
       rising edges counted once the rail is inside 1.08 to 1.32 V.
     - Ramp bench: settled to 0 % at tt, slow and fast, no kick rising edge
       inside the operating range (kick_rearm 0), so the kick needs no
       hysteresis. Startup bench at 1 us and 100 us: at most 0.012 %. With
       the whole generator drawn the ramp bench stops at slow on "timestep
       too small" where the core regenerates out of its starved state, and
       its three rows stand in signoff/pending (doc/design_failures.rst
       note 32), and at tt on some extractions; fast still settles to 0 %
       with no kick edge.
   * - R3-6
     - The sinks ran 0.91 % above the sources at tt and 1.26 % at fast.
     - minor
     - Cause: the sink output devices sat 16 mV (tt) to 25 mV (fast) above
       the reference diode in Vds. Part came from the vcn replicas (MPBS had
       no cascode and MNB2 other fingers than MOC). The rest is the lv
       NMOS cascode's Vgs falling with drain voltage, and the sink pins sit
       at VDD less the consumer's Vsg, 0.48 V at slow to 0.97 V at fast.
       The sink cascodes now take vnrt from the reference stack, whose
       cascode MNRC drains 0.25 V above vnrt through RSH. Three attempts are
       recorded in note 10 of design_failures.rst.
     - Still open and listed in signoff/pending. ``make mismatch`` means over
       300 samples: -0.12 % at tt, -0.64 % at slow, +0.43 % at fast, against
       0.3 %. The spread over the corners follows the sink output
       resistance (about 2.4 MOhm at fast), which would have to double.
   * - R3-7
     - psr_1mhz read 3.35 uA/V on the sources at slow.
     - stretch
     - Path found with .ac: vcp carried about 0.5 pF to ground behind
       37 kOhm (RP and MPB), so 12 % of the ripple reached the source
       cascode gates, and the 60 fF wire on vpf to VSS against 10.6 pF to
       VDD put 0.57 % on the source gates (2.1 uA/V). vcp and vpf are now
       routed between VDD shields, and CPC (2.6 pF MIM) returns vcp to VDD
       at the sources. The miss at ss/bcs (2.82 uA/V) was closed by two more
       MIMs on vcp, 7.9 pF in all (design_failures.rst note 18).
     - psr bench: at most 1.31 uA/V (fast), met at tt, slow and fast.
       ``make crossings``: at most 1.66 uA/V, at ss/bcs, 0 C, met at every
       crossing (runs/crossings.txt).
   * - R4-1
     - The fixes of R3-6 and R3-7 changed the architecture: the sink
       cascodes take vnrt from the reference stack through a local loop
       (MNRC, RSH, MNRD), the cascode bias no longer builds vcn, and CPC
       loads vcp with 2.6 pF. The change was reviewed again on the
       schematic at the locked corners and at ff/wcs, ss/bcs, ss/wcs and
       ff/bcs, sf and fs at 1.08 V.
     - none found
     - No failing case. Local loop broken at MNRC's gate with double
       injection: 7.7 to 8.9 dB of DC gain, crossover 6.2 to 8.5 MHz, phase
       margin 97 to 103 degrees, and a 1 uA step settles without ringing.
       MPRC keeps 0.24 V against 0.11 V at slow. The thinnest margin is at
       ss with wcs resistors, 110 C and 1.08 V, where MPRC keeps 0.16 V
       against 0.15 V at code 12 and falls into triode at code 15, with no
       row missed.
     - ss/wcs at 110 C and 1.08 V is now the slow_hot crossing of
       ``make crossings`` (runs/crossings.txt). On the redrawn core it
       trims to code 11 at 27 C, and every binding row is met there at
       110 C (26.81 to 26.94 uA, sink compliance 0.45 %, supply 0.91 %).
   * - R5-1
     - Each Rs tap reached its switch through one Via1 and one Via2 cut and
       long Metal2 and Metal3 runs, about 30 ohm a tap against 52 ohm for
       a unit. With the core extracted with wire resistance, code 8 gave
       19.21 uA at tt and the trim bench picked 10, with steps from
       0.863 % to 4.508 % (design_failures.rst note 20).
     - serious
     - Core redrawn: each switch under the joints that it shorts, every tap
       on a 1.4 um pad with a Via1 array, left taps down 1.6 um Metal2
       columns, right taps through Via2 arrays onto Metal3 plates over
       their switches, the ends of Rs on 2.4 um and 6.2 um Metal3 trunks
       with Via2 arrays. The core is extracted with wire resistance in
       signoff/mudgm.toml and signoff/mudgm_core.toml.
     - ``make paths`` (runs/paths.txt, rc extraction): tap paths 1.213 to
       1.580 ohm and the ends of Rs 1.907 and 1.999 ohm, each holding the
       rppd heads' own contacts (1.07 ohm a head), so the wiring adds at
       most 1.04 ohm; the datasheet's Section 7 gives every path. Trim
       bench on the redrawn core (``signoff run``): code 8 gives 20.09 to
       20.11 uA at tt with steps from 1.98 % to 3.04 %, and the bench
       picks 8 at tt, 11 at slow and 4 at fast. Slow picking 11 where the
       lock holds 12 stays open (signoff/pending, trim_code_slow).
   * - R5-2
     - MP1 and MP2 ran a b b a a b b a in one diffusion, so only MP1 owned
       both diffusion ends, and the n-well edge lay 2.8 um away.
     - minor
     - MP1 and MP2 in one 18-finger diffusion whose end fingers are dummy
       gates on VDD; the n-well edge 4.8 um beyond the mirror's diffusion
       and 4.0 um beyond the cascodes'.
     - LVS of signoff/mudgm_core.toml passes with the dummies on VDD; the
       function, trim and mismatch rows of signoff/mudgm.toml on the
       redrawn core are met (sigmas of 30 samples at tt: 0.66 % between
       sinks, 0.45 % between sources, 0.76 % between a sink and a
       source).
   * - R5-3
     - The K = 4 pair was one 113 um row with MN1 one solid block, the
       common source s fed from the left end, and MN1's source and the
       bottom of Rs returned to VSS at different points.
     - serious
     - Two rows of ten 20u/2u units between dummies, MN1's four units in
       columns 2 and 7 of the lower row and 1 and 8 of the upper row among
       the sixteen MN2 units; s fed from the centre on a Metal3 trunk with
       Via2 arrays; the bottom of Rs and MN1's sources meeting the
       substrate ties at one point.
     - LVS passes; the planted fault core_unit_source (one MN2 unit's
       sources on the v1 band) fails LVS as it should. ``make paths``:
       rs_top 1.907 ohm to the sixteen MN2 sources. function_tt on the
       redrawn core: 20.09 to 20.11 uA.
   * - R5-4
     - At fast with PD high, parked gates leave each output stack at zero
       gate-source voltage; a sink passes 810 nA from its pin.
     - serious
     - In power-down vcp is held at VDD (MPDVCP), p0 and p1 are pulled to
       VSS (MPDP0, MPDP1, 0.15u/10u), vnrt is held at VSS (MPDVNRT) and n0
       to n3 are pulled to VDD (MPDN0 to MPDN3, 0.3u/2u), so every output
       cascode is reverse biased; vpf and vnf are parked in the filter.
     - Row pd_output of signoff/mudgm.toml at tt, slow and fast, both PD
       edges, pins at their compliance midpoints: at most 4.08 nA (a source
       at fast), 0.09 nA for a sink at fast and 0.04 nA at tt.
   * - R5-5
     - Weak park switches may leave the beta multiplier at a reduced current
       at ss, 1.08 V and 110 C.
     - serious
     - Minimum-length parks in the core: MPDVP (4u/0.13u) takes 345 uA
       from vp, MPDVN and MPDG (2u/0.13u) 421 uA from vn and 307 uA from g
       at ss, 1.08 V and 110 C (single-transistor operating points, not
       recorded in runs/), 11 times or more the core's
       27.5 uA at code 12 (26.8 uA at code 11). The start-up's kick and
       sense pull-down are held off. ``make crossings`` runs the
       power-down, 1 us ramp and brown-out benches at slow_hot with the
       slow corner's code, 11.
     - Rows pd_off, pd_wake, pd_ramp_wake and pd_brownout_wake at every
       corner on the whole drawn generator, and the slow_hot crossing
       (runs/crossings.txt, drawn generator): every output is under
       0.015 % of its value 20 us after PD rises and within 0.019 % 50 us
       after PD falls, after a ramp with PD high and after a brown-out. At
       slow_hot with code 11 the supply current with PD high is 1.82 uA and
       every wake row is met.
   * - R5-6
     - The bank does not fit its 9,000 um2 budget beside its MIMs.
     - minor
     - The vcp MIMs lie over the bank's device rows on one Metal5 plate on
       vdd. The bank is 185.46 um by 64.0 um, turned by 90 degrees in the
       macro, and its source cascodes sit beside the source mirror row so
       that the 8-finger mirrors keep that height.
     - signoff's areas: the bank 11,869 um2 (signoff/mudgm_bank.toml) and
       the macro 48,255 um2, 245.0 um by 196.96 um
       (signoff/mudgm_top.toml), against 50,000 um2. The filter takes
       15,408 um2. Both configurations pass.
   * - R5-7
     - The MIM top plates face a chip's top metal, which could couple its
       noise into the filtered gates.
     - serious
     - TopMetal2 strips on the return rail over every MIM group (four of
       18.1 um in the filter, vdd over vpf and vss over vnf, and four of
       28.75 um on vdd over the bank's vcp MIMs), and a LEF abstract that
       obstructs Metal4 to TopMetal1 over the whole macro and TopMetal2
       between the supply pins. The MIMs are not flipped.
     - signoff's lef check on build/lef/mudgm.lef: 3 of 3 items (size, 13
       pins, no metal outside a PIN or OBS). DRC clean with the strips,
       TM2.bR included. The noise row on the whole macro extracted flat:
       13.83 nA at fast. A strap that a chip might add is not simulated;
       the abstract forbids it.
   * - R5-8
     - The drawn top would leave the rows without routing loads and without
       IR drop in the bank's rails.
     - serious
     - spice/mudgm.spice carries the capacitance that the top's routing adds
       to each net, to VDD and to VSS, from ``make wireload``
       (runs/wireload.txt), for example 40.6 fF from vp to VDD. Each mirror
       of the bank meets its rail at one point, the reference.
     - Every row of signoff/mudgm.toml with the five leaves extracted and
       those loads: met at tt, slow and fast (README Section 3). Rail drops
       from ``make paths`` (runs/paths.txt, Magic's resistance extraction):
       at most 6.8 uV between MNR and a sink mirror and 1.0 uV between MPR
       and a source mirror at 20 uA, under 20 uV.
   * - R5-9
     - A 1 uA power-down supply current is out of reach at fast, where the
       lv NMOS leakage sets a floor of about 10 uA.
     - serious
     - Rows pd_supply (at most 1 uA, tt and slow) and pd_supply_fast (at
       most 15 uA, fast), taken from a transient, and the same for the
       supply after a brown-out; the datasheet's Section 5 budgets the
       supply current device by device at each corner.
     - pd_supply at most 0.246 uA (tt) and 0.020 uA (slow), pd_supply_fast
       9.73 uA, the same after a brown-out (``signoff run``); the budget of
       ``make budget`` gives 0.246, 0.0198 and 9.73 uA on the schematic.
   * - R6-1
     - mudgm_hv's PD level shifter has no state of its own while VDDL is
       absent, so it could hold the core parked in a mixed state.
     - serious
     - A weak 0.3u/10u pull-down MSHK on pdh, gated by active so that it
       draws nothing; the inputs overpower the pull-ups 16:1. A 10 ms
       VDDH ramp without VDDL still came up parked at fast, so an off
       PMOS leaker MSHL into active and MOS capacitors MSHCA (active to
       VDDH) and MSHCB (pdh to VSS) set the shifter's race
       (doc/design_failures.rst note 43).
     - ``signoff run signoff/mudgm_hv.toml``: VDDL held at 0 through 1 us,
       100 us and 10 ms VDDH ramps, outputs at least 14.40 uA at code 0
       (slow), awake at least 99.99 % of VDDH, sleep at most 0.0051 %;
       VDDL 20 us before and after VDDH and a 10 us dip with PD low and
       high, each output within 0.077 %, at tt, slow and fast. ``make
       crossings`` at ss, 0 C, VDDL 1.08 V, VDDH 3.63 V: every power-down
       and VDDL row met (runs/crossings_hv.txt). A dip with PD high keeps
       PD high through the dip (datasheet Section 11).
   * - R6-2
     - An lv-length chain at VDDH draws too much, and a 1/10 sense copy
       never releases the kick at ff, 0 C, 3.63 V.
     - serious
     - Chain of 24 hv devices of 0.3u/10u, only MSD1 gated by awake; sense
       copy MSP 30u/3u and MSPC 30u/0.5u, a quarter of MP1 and MPC1.
     - startup_idle at most 0.46 uA (fast) in ``signoff run``. Release
       ratio 11.6 to 15.6 at the three corners, and 5.31 at ff, wcs, 0 C,
       3.63 V, code 0 in ``make crossings`` (3.57 uA in the copy against
       0.67 uA in the chain). The planted fault chain_lv_length (eight
       devices) fails startup_idle with 1.37 uA at fast.
   * - R6-3
     - The kit's hv figures (3.3 V in the model header, 3.0 V and 1.6 V in
       the safe-operating table) lie below VDDH at fast, and the lv
       output-stack pulls would put VDDH across one device.
     - serious
     - Parked gates only, no pulls on the output stacks' middle nodes; the
       terminal voltages recorded beside the kit's figures.
     - Power-down rows at tt, slow and fast: outputs at most 0.60 nA,
       supply at most 0.0080 uA. ``make stress`` (runs/stress_hv.txt) at
       fast in six states: at most 3.63 V on every terminal pair and
       2.07 V from source to bulk, in the datasheet's Section 11 beside the
       kit's figures, which the logic nodes and parked cascodes exceed.
