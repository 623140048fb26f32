..
   ---------------------------------------------------------------------------
    design_review.rst    review findings and the runs that cover them
   ---------------------------------------------------------------------------

#########################
mudgm design review table
#########################

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second set of cases came from a later
reading of the plan. Every finding is listed below with its failing case,
severity, the fix taken and the test or run that covers it, with its outcome
on the first cut. Outcomes name the run that made them. All are from
schematic netlists, since no block is drawn yet.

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
       replicas of the sink stack (see note 3 of design_failures.rst).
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
     - Not built yet. The rule stands in the model row of signoff/pending.
