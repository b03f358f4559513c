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
     - ``line`` at every corner prints ``vgr_at_1p08`` and ``vgr_at_1p32`` (0.5838 and 0.5847 V at typical in the run of 2026-12-22 22:47 UTC). The planted fault ``tests/faults/core_mn4_shorted.patch`` lands vm on MN4's source end in the core's layout, so MN3 alone makes V_GR. The core then runs near 8 nA, no code brings the outputs above half of 250 nA, and the model bench prints no model figures, so model_tc fails at every corner (the [[fault]] of signoff/fantail_bias.toml passes in that run).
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
     - Input units set from the real I_C (now 35 units for a 50 nA itrim copy), base of 56, mid-span at 125 nA. The code is held to 2 to 61.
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

Review of the first circuit
---------------------------

The first circuit, as it landed, was measured against the specification at the three corners and over 30 mismatch samples. Six findings held. Figures in the fix column come from the runs named in the last column, on the circuit as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RV-1
     - high
     - MR's overdrive near 50 mV made the core fragile: a 1 mV step of MR's threshold moved I_C by 2.1%, the outputs' drift spanned 91 to 707 ppm/C over 30 samples (5 above 400), and the common sigma was 9%.
     - MR and MN3/MN4 at the same width (0.5 um) on one gate, V_GR near 0.58 V at typical, MN1/MN2 larger and at an inversion level that balances the drift across corners. See the failure notes for what did not work.
     - ``core_step`` prints the step at each corner (-0.75%, -0.90% and -0.54% at tt, ss and ff). ``temperature`` with 30 samples (row tc_mismatch, 105 to 454 ppm/C, one sample over) and ``mismatch`` (row common_sigma, 3.63%, not met). ``core`` in signoff/fb_core.toml (row core_tc, 85 to 343 ppm/C).
   * - RV-2
     - medium
     - The core ran 140 nA a branch, own power was 1.27 uW and core_loop found no crossing at fast_1p32V_70C.
     - The core runs near 54 nA a branch, itrim is a copy of it (MP7 2/21.74, 50 nA) into a 35-unit trim input, and icas is about half of it.
     - ``loop`` finds one crossing at every corner. ``function`` prints own power (1.09 uW, row power; the 0.8 uW stretch is missed).
   * - RV-3
     - medium
     - Line sensitivity was 3.10 %/V at typical and 5.44 %/V at fast_1p32V_70C.
     - The longer MN1/MN2 and MNC1's larger offset hold MN2's drain further from its knee. The PMOS mirror is unchanged.
     - ``line`` at every corner (row line, 2.91 %/V at typical, 3.34 %/V at slow, in the run of 2026-12-22 22:47 UTC).
   * - RV-4
     - medium
     - vcp too high for the tree's PMOS master cascode at ff, and too little headroom for the trim input at ss.
     - PSP's saturation voltage does not fall below about 4.2 U_T (124 mV at 70 C), so a cascoded PMOS master cannot give both devices 50 mV inside its own V_SG of 291 mV at ff. The tree's PMOS master is now a plain diode, and the NMOS master runs at the sinks' V_DS under its own cascode, closed through a weak follower. The trim input's follower got a boost device driven from a replica leg, so itrim sits between 0.40 and 0.53 V over the corners.
     - ``tree`` in signoff/fb_tree.toml (row tree_compliance). The tree's margins were read from schematic decks fed by ideal sources (47 to 57 mV for the output mirrors at ff and 70 C, 48 mV at the worst), because device figures are not available on extracted netlists. ``trim_span`` in signoff/fb_trim.toml prints each leg's drain and itrim (project row trim_input_headroom).
   * - RV-5
     - high
     - With en low at fast_1p32V_70C every output still carried about 60 nA through the trim mirror's leakage.
     - en switches the trim input and base off, an inverter in fb_trim pulls the mirror gate to vss and small PMOS devices park every leg's mirror drain at vdd, and fb_tree pulls iset and vcp to vdd, its NMOS master gate to vss and each sink's inner node up.
     - ``enable`` at every corner (row enable_off, 0.17 nA at worst; row enable_restart, 99.8 to 109 us, not met), and the en-toggle crossings in doc/crossings.rst.
   * - RV-6
     - low
     - The schematics read as net lists, and the error budget quoted gm/I figures that no bench printed.
     - fb_core and fb_startup are redrawn as circuits with their branch currents and node voltages beside them.
     - ``op`` (``make op CORNER=...``) prints every core device's current, gm/I and V_DS - V_DSsat.

Plan review of the resized core
-------------------------------

The resized core went to a reviewer with only the specification and its plan (equations, sizes and the figures of the sizing runs). These findings held.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - CR-1
     - high
     - At ff the current bows (it falls to 50 C and rises above), which leaves little margin to 400 ppm/C. MN1's drain equals its V_GS, 87 to 92 mV at 70 C, under 3 U_T.
     - Longer MN1/MN2 at the same width was tried (L = 48 um). The fast corner then falls steadily, and the slow and fast corners end 1100 ppm/C apart, so it was not taken. MN1/MN2 built of 5/16 units two in series and two in parallel gave 78, 195 and 267 ppm/C in a trial run and a quarter of the offset's area term, but it was not drawn in this round and stays in the pending list.
     - ``core`` in signoff/fb_core.toml at every corner (row core_tc, 343 ppm/C at ff). ``op`` prints MN1's margin (-35 mV at ff and 70 C).
   * - CR-2
     - medium
     - The plan's figures came from two sizings.
     - Every figure in the docs now comes from a named run of the drawn sizing.
     - The runs named in the README.
   * - CR-3
     - medium
     - The 1 mV threshold step misses its 1% target at tt and ss.
     - Held. With 1 um devices a higher overdrive broke the drift. MR, MN3 and MN4 are now 0.5 um wide and a little longer than half, so V_GR rose to 0.58 V with the drift kept inside 400 ppm/C.
     - ``core_step``: -0.75%, -0.90% and -0.54%.
   * - CR-4
     - medium
     - The plan's mismatch budget left out two PMOS pairs and the slow corner's smaller V_X.
     - Counted in the error budget. The offset of MN1/MN2 dominates the drift spread over samples.
     - ``mismatch`` with 30 samples (row common_sigma), trim bench rows trim_room_high and trim_room_low.
   * - CR-5
     - medium
     - The PMOS cascode bias tracks the wrong way over the corners. MC2 has about 90 mV at ff and 70 C, and MP1's margin is about 50 mV at ss.
     - Held and not changed. Removing MC2 was tried and moved the slow corner's drift to 541 ppm/C (see the failure notes).
     - ``op`` prints mc2_margin_mv and mp1_margin_mv at each corner.
   * - CR-6
     - medium
     - The plan gave no line figure.
     - Measured on the whole block.
     - ``line`` at every corner (row line).
   * - CR-7
     - medium
     - Start-up and enable leakage at ff and 70 C were not sized.
     - Held in part: in a trial operating-point run at ff and 70 C (not a bench of the project), the injector and the disable PMOS leaked about 130 pA into vgp, 0.25% of I_C, above the plan's 0.1%. Its growth with temperature is inside the core's measured drift.
     - ``core`` at fast_1p32V_70C includes it.
   * - CR-8
     - low
     - No second stable state was found, and the plan did not show a ramp.
     - The start-up keeps its MIM kick.
     - ``loop`` at every corner, ``startup_core`` in signoff/fb_startup.toml (row startup_settle), ``startup_fast`` and ``startup_slow``.
   * - CR-9
     - low
     - The plan said MNC1 ran at 85 times MNC2's density, but the sizes give 320.
     - The schematic note and the failure notes say 320.
     - ``op`` prints nd2 and vgn.
