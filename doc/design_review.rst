Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases came from a later reading of the plan against the specification. The table keeps each fault that held for the plan, what was done about it, and the test or run that covers it. Runs named here are benches of ``signoff/fantail_bias.toml`` unless the entry says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - MN4 in series with MN3 needs a gate above V_GR + V_T, which only vdd or en reach, so V_GR follows the supply (160 to 190 %/V).
     - MN3 (diode) over MN4 (triode) with both gates on V_GR, a self-cascode that no supply node reaches. The MN4 fault becomes a drain-source short.
     - ``line`` at every corner prints ``vgr_at_1p08`` and ``vgr_at_1p32`` (0.4021 and 0.4027 V at typical). The MN4 fault patch is not built yet and stands in the pending list.
   * - DR-2
     - high
     - The first-cut core's loop gain rose with current, so the 50 nA point was unstable and a half-started state near 27 nA was a DC solution.
     - Self-cascode of DR-1, whose loop gain falls through one crossing.
     - ``loop`` forces the core's mirror gate from vdd and counts crossings of unity from 5 to 150 nA (row core_loop). ``function`` (35%) catches a partial state.
   * - DR-3
     - high
     - The sinks' loads drew their current from vdd, so own power read 1.84 uW for a block that draws 0.64 uW.
     - Loads hang on their own supply vload, ramped with vdd. Own power is vdd times (I(vdd) minus the source currents).
     - ``function`` prints ``own_uw``. The tcltest case ``power-subtraction`` feeds 1530 nA and four 250 nA sources and wants 0.636 uW.
   * - DR-4
     - high
     - Outputs of 50 and 20 um^2 plus the unbudgeted shared devices gave a spread near 1.7%.
     - Sinks of at least 150 um^2 and sources of at least 40 um^2, shared devices budgeted.
     - ``mismatch``, 30 seeded samples, prints ``spread_pct`` and ``sink_minus_source_pct``.
   * - DR-5
     - high
     - 36 input units put mid-span at 246 nA and left no room for a core 25% low.
     - Input units set from the real I_C (49 units for the 70 nA itrim copy), base of 56, mid-span at 125 nA. The code is held to 2 to 61.
     - ``trim`` prints ``code`` at every corner (project row trim_code). ``core`` records I_C at every corner.
   * - DR-6
     - medium
     - One cascode over all legs compresses the span with the code.
     - Each leg, the base and the input have their own cascode scaled with the leg.
     - Runs with the corners: trim_span at fast, hot and 1.08 V, printing each leg's drain. Pending until the drawn trim mirror and its bench exist.
   * - DR-7
     - medium
     - A core bench without its start-up has a zero-current solution and reports whichever state Newton finds.
     - Every core bench holds fb_startup and the real loads, and a figure is withheld when the block is below half its current.
     - ``core`` and ``loop`` instantiate the start-up, the trim input and the cascode bias. The tcltest case ``bench-temperature-dead`` feeds a dead sweep and must get no temperature coefficient.
   * - DR-8
     - medium
     - With MN2's body on vss, V_X is U_T ln K, not n U_T ln K, so a core sized from the plan gave 41 nA.
     - Sizes were taken from simulation of the real core, not from the plan equation.
     - ``core`` prints ``vx_mv`` (61.2 mV at typical, above 53.8 mV because of a small DIBL term) and ``ic_na``, ``function`` at code 32.
   * - DR-9
     - medium
     - Sensing on vgn left about 65 mV live at fast and hot, so an en toggle at 1.08 V could leave the core off.
     - Sense on V_GR, 0.40 V live at typical and about 0 V dead.
     - An en-toggle bench with an operating point from vgp at vdd runs with the corners, at fast and hot at 1.08 V and at slow and cold. It is not built yet and stands in the pending list.
   * - DR-10
     - medium
     - A stacked two-diode load put the sink at 0.16 V at the slow corner, in triode.
     - Low-voltage cascode loads with a replica bias (``tb/next_stage.spice``).
     - ``function`` and ``trim`` print every output node and withhold the error when one leaves its window. The tcltest case ``bench-function-window`` checks the withholding.
   * - DR-11
     - medium
     - The line figure spans 0.24 V and need not be centred on 1.2 V, so the budget at the row limits is 5.15%.
     - Budget line at 0.96%, accuracy rests on the design targets.
     - ``line`` prints each output at 1.08, 1.2 and 1.32 V, and ``trim`` measures the whole box.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR-1
     - high
     - MR, MN3 and MN4 share one gate. With equal thresholds the overdrive scales with U_T, so the current follows mu U_T^2 and the two sizing knobs move the current but not its slope.
     - Held, with the opposite sign here: at the core's operating point the uncompensated drift is +1300 to +2300 ppm/C. MR is made longer than MN3/MN4 at nearly the same width, so its threshold is lower by length alone. Core drift at typical is now 86 ppm/C.
     - ``core`` records ``tc_ppm`` at every corner, ``device`` records the threshold difference of the two geometries, ``temperature`` holds the outputs to row tc. The MN4 fault is not built yet.
   * - SR-2
     - high
     - The trim window leaves no room for the core's own mismatch, which the trim bench never sees.
     - Still open. ``mismatch`` prints ``mean_na`` for each sample, and its sigma is the common error that trim must absorb (23 nA, 9% of the mean, in the run described in the error budget). The core and trim input are not yet sized for it.
     - Listed in signoff/pending until the core's matched devices are drawn.
   * - SR-3
     - high
     - Rows that the specification holds on extracted layout can pass on schematics alone.
     - Not built yet. Every row that the specification marks as extracted stays in the pending list until its bench runs on extracted cells, fb_tree and fb_cascode_bias included.
     - signoff/pending.
