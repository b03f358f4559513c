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
     - ``trim_span`` in signoff/fb_trim.toml on the drawn trim mirror prints I0, I63 and each leg's drain at every corner (row trim_span), and ``make crossings`` runs it at fast and hot at 1.08 V and at slow and cold at 1.32 V (doc/crossings.rst).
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
     - Sense on V_GR at first. The start-up now senses no node at all: it stops injecting once a copy of the core current has charged a capacitor (SP-2), so a low vgn cannot hold it.
     - ``enable`` holds the block off with vgp at vdd and raises en at every corner, with rows at typical and slow process at 70 C and 1.08 V (enable_restart_hot_typ, enable_restart_hot_slow). ``make crossings`` adds fast and hot at 1.08 V, slow and cold, and fast and cold.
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
     - ``core`` records ``tc_ppm`` at every corner, ``device`` records the threshold difference of the two geometries, ``temperature`` holds the outputs to row tc. The MN4 fault (DR-1) moves model_tc past its limit.
   * - SR-2
     - high
     - The trim window leaves no room for the core's own mismatch, which the trim bench never sees.
     - ``mismatch`` prints ``mean_na`` for each sample, and its sigma over the mean is the common error that trim must absorb. The error budget now carries a per-device table of it (RD-1).
     - Rows trim_room_high and trim_room_low hold three sigmas of the 3% of common_sigma, and are met. common_sigma itself is not met and stands in signoff/pending.
   * - SR-3
     - high
     - Rows that the specification holds on extracted layout can pass on schematics alone.
     - Every leaf cell is drawn, and every bench of signoff/fantail_bias.toml runs on the extracted cells, because its [library] names their layouts. Only the branch mismatch row runs on schematics, as the specification asks.
     - Each drawn cell's own configuration (signoff/fb_core.toml and the others) runs DRC, LVS and its row on the extracted cell.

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
     - ``op`` prints mc2_margin_mv and mp1a_margin_mv (one half of MP1) at each corner.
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

Review of the drawn block
-------------------------

The drawn and extracted block was measured as an integrator would measure it: loop gain at one gate of each loop, 30-sample runs of the temperature bench at every corner, the start-up at hot and cold points inside the range, and each block's supply current. PR-5 comes from the review of the plan that followed.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RD-1
     - high
     - Over 30 samples the outputs drifted 192 to 734 ppm/C at slow_1p08V_0C (16 above 400) and 198 to 534 at fast_1p32V_70C. The error budget's 49 ppm/C a sigma was 2.4 times under the measured spread.
     - The nominal drift first (PR-5): the vgr branch runs at 2 I_C with MN3/MN4 at 0.5/71 and MR at 0.5/88, which brings the nominal outputs to 91, 124 and 197 ppm/C in trial runs (see the failure notes). The error budget now holds a per-device table, which found two terms the budget had missed (the PMOS mirror through its diode MP2, and the kit's width sigma on the 0.5 um devices). The series-parallel MN1/MN2 was not drawn, because it made the start-up erratic.
     - Row tc_mismatch at every corner, 30 samples each, and common_sigma, in ``signoff run signoff/fantail_bias.toml`` (figures in the README). common_sigma is not met (4.22% at typical in the run of 2026-12-23 03:22 UTC, worse than before because MN3 and MN4 lost half their area) and stands in signoff/pending.
   * - RD-2
     - high
     - The tree's NMOS master loop had 26 to 30 degrees of phase margin at every corner, and a 2% step into tn overshot by about 40% and rang on all four sinks. No bench showed any loop's stability.
     - A 0.49 pF cap_cmim CF across the follower MNF from tn to vgnm, and the follower's bias MNFB at 2.4/11. The tree loop has 72 to 76 degrees (``stability``, run of 2026-12-23 03:22 UTC).
     - ``stability`` cuts the trim, tree and core loops at one gate of a netlist copy at every corner (rows loop_phase_margin, met, and loop_gain_margin, not met because of the core's own loop, see the failure notes). ``tree_step`` repeats the step into tn (6% overshoot, one ring).
   * - RD-3
     - high
     - Start-up after the 10 us ramp took 108.5 us at typical and 70 C and 113.3 us at typical, 70 C and 1.08 V, restart after en 99.8 to 109 us, and a 2% disturbance of vgp took 67 to 77 us to settle.
     - The core's slow node vgr has twice the current and less gate area, and the start-up injects through a long limiter until a copy of the core current has charged a capacitor (plan review SP-1 to SP-5 below).
     - Rows startup_fast, startup_slow and enable_restart at every corner, and startup_fast_hot_typ, startup_fast_hot_slow, enable_restart_hot_typ and enable_restart_hot_slow at 70 C and 1.08 V. ``make crossings`` adds fast and cold and the 1 ms ramp at the crossings.
   * - RD-4
     - medium
     - The start-up's sense branch drew 96 to 183 nA for as long as the core ran.
     - The new start-up has no sense branch. Once the capacitor has charged, its copy device has no drain-source voltage.
     - Row startup_idle from the ``startup_fast`` transient at every corner (the start-up's own supply pin is on an ammeter of the pins deck).
   * - RD-5
     - medium
     - With en low the block draws 24.6 nA at typical and 283 nA at fast_1p32V_70C: the PMOS parking devices feed the leakage of the off mirrors, and the trim mirror's disable inverter feeds gate leakage into XMDI.
     - Not built yet. Nodes are to be parked so that no DC path remains, with the power-down work.
     - No row yet. Listed in signoff/pending (off-current). ``enable`` prints off_supply_na, 23.7 nA at typical and 266 nA at fast_1p32V_70C in the run of 2026-12-23 03:22 UTC.
   * - RD-6
     - medium
     - The model does not run in Verilator 5 (its $sscanf with a trailing %s reads every line as a comment), accepts a parameter file from another corner silently, and gives full current the instant en rises.
     - Not built yet. A parse that both simulators read, the corner and its code in the file and checked, and the start-up and restart delays in the model.
     - No run yet. Listed in signoff/pending (model-simulators).
   * - RD-7
     - medium
     - The MN4 short kills the block, so model_tc fails because the model bench prints nothing, not because the model's figure moves.
     - Not built yet. A second core slip that leaves the block live and moves model_tc past its limit.
     - No run yet. Listed in signoff/pending (model-fault).
   * - RD-8
     - low
     - DR-6, DR-9 and SR-1 to SR-3 still said not built, and the loop bench's comment called itrim a full branch copy.
     - Refreshed in this table, and the comment says 0.92 of a branch.
     - This document and ``tb/loop.spice``.
   * - RD-9
     - low
     - Supply rejection is lost above a few hundred hertz (108 %/V near 56 kHz at the sinks) and output noise is 0.37% rms from 1 Hz to 1 MHz at typical. Neither is specified.
     - Later work: gate-line filtering, and benches for supply rejection against frequency and output noise in the datasheet.
     - No run yet. Listed in signoff/pending (psr-noise).
   * - PR-5
     - high
     - With the nominal die at 371 ppm/C at slow, all 30 samples under 400 needed a drift sigma near 15 ppm/C, and the larger matched core already slowed the start-up past 100 us.
     - The nominal drift came down first (RD-1), so that a sigma near 100 ppm/C suffices, and the start-up's plan was reviewed with the core's capacitance.
     - ``core`` in signoff/fb_core.toml (row core_tc, 96 to 226 ppm/C on the drawn core in the run of 2026-12-23 01:54 UTC), ``temperature`` (rows tc and tc_mismatch at every corner).

Plan review of the PTAT output and the power-down
-------------------------------------------------

The same review of the plan read the PTAT output and the power-down, which are not built yet. Its findings are kept here so that the work that builds them answers each one.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - PR-1
     - high
     - The PTAT budget quoted V_X's bow from a best straight line, but the row calibrates at one point and fits iptat = k T. On that fit V_X alone is off by 0.91 C at typical, 0.67 C at slow and 5.7 C at fast.
     - Budget restated on the row's own fit, supply as a row apart, and the PTAT cell's plan to show its one-point error at fast before it is built.
     - ``ptat`` at every corner, rows ptat_error (1 C) and ptat_line (1 C), and the drawn cell's own row in signoff/fb_ptat.toml. The fast corner's one-point error was shown on the schematic before the cell was drawn, and V_X was measured again on today's core (below).
   * - PR-2
     - high
     - A conversion resistor's temperature coefficient stays in the reading after one-point calibration: rppd's +170 ppm/K costs 2.7 C at 70 C.
     - A budget line of 0.3 C, about 20 ppm/K net, for whatever converts the PTAT voltage.
     - ``ptat`` error_c at every corner. fb_ptat cancels rppd's +170 ppm/K with the -I_B term of its flipped follower (I_B about 8% of the resistor current) and the pair's own slight sub-PTAT tilt, together about 0.2 to 0.5 C.
   * - PR-3
     - medium
     - The 30-die PTAT row (1.5 C) cannot hold with a 1 C systematic error, because an offset on a 63 mV PTAT voltage costs 0.43 to 0.68 C per mV.
     - Systematic error at typical near 0.5 C, offset sigma near 0.25% of the PTAT voltage, and PTAT lines in the per-device table.
     - ``ptat_error`` on 30 samples at typical (row ptat_mismatch), missed and listed in signoff/pending with three attempts (doc/attempts/ptat_mismatch_1.rst to _3.rst). The pair and sinks give 0.51 C of sigma at 70 C and the output path's weak-inversion mirrors 1.26 C (error budget, threshold probes of 2026-12-23 09:55 UTC; PV-1 below).
   * - PR-4
     - medium
     - Own power would book iptat and the PTAT cell's overhead, en_ptat driven like en leaves en low with en_ptat high untested, and iptat settling to 1% is a 3 C error.
     - iptat subtracted like a source and own power taken with en_ptat low, en_ptat driven from its own level, off-current rows with en_ptat high, iptat settling to 0.1%, and an overhead row.
     - ``function`` (own power with en_ptat low, unchanged at 0.977 uW), ``enable`` (en low with en_ptat high, iptat counted among the off outputs), and ``ptat`` rows ptat_off, ptat_overhead, ptat_mode, ptat_settle_enable, ptat_settle_ramp and ptat_power. The block's own off current under en low stays open in signoff/pending (off-current).

Plan review of the start-up
---------------------------

The new start-up and the faster core went to a reviewer with only the specification and the plan (its equations, sizes and trial figures). The reviewer built the start-up device for device with an ideal stand-in for the core's NMOS side.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SP-1
     - high
     - After a dip of vdd to 0.6 or 0.7 V the capacitor stays above the gate's threshold, so the start-up does not fire again. A core that died in the dip would stay dead.
     - Not changed. In trial runs of the whole block on the extracted cells the core rode through or restarted after dips to 0.2, 0.3, 0.4 and 0.6 V at tt, ss and ff, and every output was back within 1% in 16 to 94 us. The datasheet says the start-up fires once per ramp or rise of en.
     - ``supply_dip`` (0.3 V for 20 us) prints the settling after the dip at every corner, with no row, and ``make crossings`` runs it at slow and cold and at fast and hot.
   * - SP-2
     - high
     - The release comes from charge, not from the core's state. With the core's NMOS side dead, a 1 ms ramp releases at 0.3 to 0.78 V of vdd, so the core must finish its start on its own loop.
     - Held, and not changed. In the block the injection at low vdd starts the core, and every 1 ms ramp run settled before the ramp ended.
     - ``startup_slow`` at every corner (rows startup_slow and startup_slow_live), and ``make crossings`` at typical and slow process at 70 C and 1.08 V and at fast at 1.08 V, hot and cold.
   * - SP-3
     - medium
     - MSE 0.15/40 let 0.28 to 0.59 uA into the core, several times the plan's figure, so V_GR could overshoot.
     - The limiter moved into the injector path as MSL (0.15/120) with its gate on S, and MSE was removed. Trial runs read 148 to 259 nA of injection during the 10 us ramps.
     - ``startup_fast`` and ``enable`` at every corner and at the hot points.
   * - SP-4
     - medium
     - MSE's 6 um^2 gate sat at vdd after start-up and drew up to 43 nA from en at fast and 70 C.
     - MSE is gone. In the start-up en now drives only the inverter MEP/MEN (0.15 um wide) and the disable PMOS MDP. A trial run read 2.1 nA into the en pin of the whole block at typical and 17 nA at fast_1p32V_70C after start-up, which is the other blocks' enable devices and was not split further.
     - Row startup_idle covers the start-up's supply pin. The en pin current has no row.
   * - SP-5
     - medium
     - The plan's own figures missed the 60 us target, and the slow mode does not scale with one node's pole.
     - Held. The start-up's limiter and capacitor were chosen over eight points, and the worst is near 66 us. The miss is kept in the failure notes (start-up trials that were not kept).
     - The start-up and restart rows, and the crossings.

Plan review of the PTAT output
------------------------------

fb_ptat's plan went to a reviewer with only the specification, the plan of the block and the cell's own plan (its equations, sizes and the figures of the first schematic runs). Before it, V_X of today's core was measured again on the row's fit, in trial runs of a copy of the function deck swept over temperature on the extracted block: 1.01 C at typical, 0.92 C at slow and 5.4 C at fast_1p32V_70C, where MN1's diode drops to 80 to 100 mV and leaves saturation above 50 C. A buffer of V_X could therefore not serve, and fb_ptat makes its own PTAT voltage from a copy of the core's operating point. PT-3 comes from the review of the plan for the PTAT, restart and supply-rejection work. Runs named here are ``signoff sim`` runs of signoff/fantail_bias.toml on the drawn cells, 2026-12-23 09:27 to 09:31 UTC, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - PT-3
     - medium
     - The PTAT mismatch line asked for an offset sigma of 0.25% of V_P, three times tighter than the 1.5 C row needs with 0.5 C systematic error, and meeting it in the core would need eight times the MN1/MN2 area.
     - The line is about 0.75% of V_P. fb_ptat makes its own V_P = U_T ln 32 (89.6 mV at 27 C by the equation), so no core gate area was added. The pair and the sinks give 0.51 C of sigma at 70 C in the error budget's per-device table (threshold probes of 2026-12-23 09:55 UTC).
     - ``ptat_error`` on 30 samples at typical (row ptat_mismatch), and the per-device table of the error budget.
   * - PV-1
     - high
     - The budget left out the fold (MO against MD) and the output mirror (MQ against MQO). In weak inversion their threshold offsets give a gain that drifts with U_T, and MO at 2 um^2 gave a worst die near 9 C.
     - Held. The fold grew to 2/20 units and to two MO units against eight MD, and MQ to two units against twenty MQO. Trial runs read 20 C, 3.6 C and 2.75 C for the worst of 30 dies, and the drawn cell 2.84 C in the run of 2026-12-23 09:41 UTC. The row is missed and listed in signoff/pending, with the records doc/attempts/ptat_mismatch_1.rst to _3.rst.
     - ``ptat_error`` on 30 samples at typical (row ptat_mismatch).
   * - PV-2
     - high
     - I_B comes from the core, so I_B R holds still over the corners only because the corner table pairs ss with wcs resistors. With ff transistors and wcs rppd the error at 70 C grows by about 0.9 C.
     - Not changed. ``make crossings`` now runs ptat_error at ss with bcs resistors and at ff with wcs resistors, and at typical, 70 C and 1.08 V.
     - ``signoff sim`` of ptat_error on signoff/crossings/crossings.toml, 2026-12-23 09:57 UTC: 1.31 C at ff_1p32V_70C_wcs and 0.99 C at ss_1p08V_0C_bcs, against 1 C. The ff case is listed as open in signoff/pending (ptat-crossings).
   * - PV-3
     - medium
     - The budget had no line for the spread of I_B, which carries the core's 4.2% common sigma and the copy MPD.
     - Held. The 30-sample run carries every device of the block, the core's included. The error budget gains the line.
     - ``ptat_error`` on 30 samples at typical.
   * - PV-4
     - high
     - Settling after the supply ramp was not shown, and the output mirror's diode at 4 nA has a slow pole.
     - Held. The output mirror's unit went from 2.5/10 to 1.25/5 and the fold to two units. After a ramp iptat settles within 0.1% in 81, 112 and 60 us at typical, slow and fast. The slow corner misses by 10 us, because the pair's gate slews down from where the ramp leaves it; it is listed in signoff/pending with doc/attempts/ptat_settle_ramp_1.rst to _3.rst.
     - ``ptat`` rows ptat_settle_ramp and ptat_settle_enable (45, 55 and 38 us after en_ptat rises).
   * - PV-5
     - high
     - S is not a low-impedance node (about 1.6 Mohm), so its pole could sit near the follower loop's crossover and leave under 45 degrees.
     - Did not hold on the drawn cell. In the run of 2026-12-23 09:41 UTC the loop has 84.1, 83.8 and 84.6 degrees and 25.2, 25.3 and 25.0 dB at typical, slow and fast, crossing unity near 38 kHz. Its DC gain is 73 dB with the dominant pole near 4 Hz, so the stability sweep now starts at 0.1 Hz, and it ends at 1 THz because the extracted capacitance between MD's drain and gate wiring leaves a floor near -30 dB whose phase reaches -180 degrees only above 10 GHz.
     - ``stability`` (loop ptat, cut at MD's gate), rows loop_phase_margin and loop_gain_margin.
   * - PV-6
     - medium
     - The off current counted only the header and iptat, not the NAND or the gate currents.
     - Held. The ptat bench reads the cell's whole supply pin on its own ammeter. With thin-oxide gates the NAND and header drew 4.2 nA at fast_1p32V_70C with en_ptat low. The header and the NAND's stack are thick oxide, its pull-ups small thin-oxide PMOS, and a thick-oxide capacitor holds enb up during a ramp (failure notes, the enable logic). The off current reads 0.32, 0.24 and 0.88 nA at typical, slow and fast.
     - ``ptat`` row ptat_off.
   * - PV-7
     - medium
     - iptat's compliance was neither simulated nor given a criterion.
     - Held. The compliance bench now sweeps iptat with the sources, en_ptat high, and holds it to the sources' 2%. iptat moves 0.0036% from 0 to 0.73 V at slow_1p08V_0C and 0.059% at fast_1p32V_70C, well inside the 0.1% (0.3 C) the review asked for.
     - ``compliance``, row ptat_compliance (``signoff sim`` of 2026-12-23 07:58 UTC).
   * - PV-8
     - low
     - The plan's "iptat at 27 C" figures were taken at each corner's own temperature.
     - The datasheet gives iptat at each corner's temperature and names it so.
     - ``ptat`` figure iptat_na.
   * - PV-9
     - low
     - MPD sat on the switched rail vddp while vgp is referred to vdd.
     - Held, and worse than estimated. The header's drop carried the output current back into I_B through MPD, a positive loop that the stability bench read as a loop gain negative at DC. MPD now sits on vdd behind a thick-oxide switch MPS in its drain.
     - ``stability`` (loop ptat now reads a positive DC gain of 73 dB).
   * - PV-10
     - medium
     - Measured after the review: toggling en_ptat couples gate charge into vgp, vcn and vcp, disturbing the bias outputs.
     - The datasheet claims only settled outputs and advises toggling en_ptat while biased circuits idle.
     - No row covers it.

Review of the robust core
-------------------------

The block after the robust-core work was measured again for supply rejection, restart after dips, the sampled decks, the loop cuts, off current and layout symmetry. Only what the PTAT work touched is repaired here. The rest belongs to the restart and supply-rejection work and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - RE-1
     - high
     - Supply ripple reaches the outputs amplified: 0.025 at DC, 0.35 at 10 kHz and a peak of 1.40 near 71 kHz at typical, and the sources rise to 3.2 at 10 MHz. The datasheet gives the DC line figure only.
     - Not repaired yet. The gate lines want bypassing to the rail they are referred to, and the trim mirror's path must be found.
     - None yet. Listed in signoff/pending (psr-noise).
   * - RE-2
     - high
     - After a dip to 0.3 V and a 10 us return ramp the outputs settle in 108 to 119 us at typical, 70 C and 1.08 V, because cs stays charged through the dip and the start-up does not fire again.
     - Not repaired yet. The start-up must re-arm whenever the core loses its operating point.
     - None yet. Listed in signoff/pending (restart-after-dip).
   * - RE-3
     - medium
     - Five of 120 sampled runs of startup_fast and enable stop on a time step too small, and the mismatch, temperature and line decks take the self-biased block's operating point on trust.
     - Not repaired yet. The ptat and ptat_error decks of this round check their DC point against a transient, and the ptat decks step at 0.1 us.
     - ``ptat`` and ``ptat_error`` for the PTAT output only. Listed in signoff/pending (sampled-decks).
   * - RE-4
     - medium
     - The tree loop is cut at MNF, which CF bypasses, the loop bench's slope reads 0.71 where the loop gain is 0.733, and the failure note's floor for T leaves out two terms.
     - Not repaired yet. The PTAT loop added this round is cut at MD's gate, where every path of it passes.
     - ``stability`` (loop ptat). Listed in signoff/pending (tree-loop-cut).
   * - RE-5
     - medium
     - With en low the block draws 23.7 nA at typical and 266 nA at fast, over 98% in fb_trim and fb_tree, whose parking devices feed the off mirrors' leakage.
     - Not repaired yet. fb_ptat parks its own nodes with thick-oxide pull-downs and draws at most 0.88 nA with en_ptat low.
     - ``enable`` reads 29.2, 3.5 and 310 nA (run of 2026-12-23 09:41 UTC, en_ptat high). Listed in signoff/pending (off-current).
   * - RE-6
     - low
     - fb_tree's MPM and MPK sit on either side of the sources' centroid, so a horizontal gradient moves sources and sinks apart.
     - Not repaired yet.
     - None yet. Listed in signoff/pending (tree-layout-centroid).
   * - RE-7
     - note
     - The core's positive loop multiplies every mismatch term inside it by 1/(1 - T), about 3.7.
     - Not planned. loop_gain_margin is recorded as out of reach, and common_sigma and tc_mismatch stay listed.
     - Rows loop_gain_margin, common_sigma and tc_mismatch, listed in signoff/pending.
   * - RE-8
     - low
     - Own power is 0.977 uW at typical against the 0.8 uW stretch.
     - Listed as a design target.
     - Row power_stretch (0.977 uW in the run of 2026-12-23 09:41 UTC), listed in signoff/pending (power-stretch).

Review of the plan for the PTAT, restart and supply-rejection work
------------------------------------------------------------------

PT-3 of this review is answered in the plan review of the PTAT output above.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - PT-1
     - high
     - A supply-rejection row to 1 MHz fails on the sources whatever the gate lines get, because each source's drain capacitance to vdd injects 2 pi f C V / I into a load on a quiet supply (0.32 at 1 MHz).
     - Not built yet. The row is to stop at 300 kHz, with 1 to 10 MHz and the floor in the datasheet and iptat given apart.
     - None yet. Listed in signoff/pending (psr-noise).
   * - PT-2
     - high
     - Bypassing vgp enough to hold the core's share of ripple to 0.15 at 10 kHz takes about 6.4 pF, which the injector needs 23 to 40 us to charge.
     - Not built yet. Copies outside the core's loop are to be filtered first, and added core capacitance is held to about 2 pF on vgp. fb_ptat adds one 7.5 um^2 gate to vgp.
     - None yet. Listed in signoff/pending (psr-noise).
   * - PT-4
     - medium
     - A model settling row fitted from startup_fast and judged on the same bench cannot fail, and on the 1 ms ramp the transistors read 0 us.
     - Not built yet. The row is to be fitted on the 10 us ramp and judged on the en rise, the dip and the hot points with an absolute band.
     - None yet. Listed in signoff/pending (model-simulators).
   * - PT-5
     - medium
     - A brownout bench with two dip levels can pass while the failure moves with the level, because cs is left about 0.2 V above the dip.
     - Not built yet. The brownout bench is to sweep the dip level from 0 to 0.8 V in 0.1 V steps.
     - None yet. Listed in signoff/pending (restart-after-dip).
