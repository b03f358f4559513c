Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix that went in. The figures come from trial runs of single blocks with ideal loads, made while designing, unless an entry names a bench of ``signoff/fantail_bias.toml``.

Core temperature coefficient from a narrow self-cascode
--------------------------------------------------------

The first core had MN3/MN4 at 0.3 um width against an MR of 0.8 um. At typical the current drifted 370 ppm/C, but the fast corner gave 9600 ppm/C and the slow corner 1100 ppm/C. The device bench showed why: the threshold difference between the two geometries moved from -12 mV (tt) to -32 mV (ss) and +7 mV (ff), because the kit's corners scale the narrow-width term of the threshold. We now draw MR, MN3 and MN4 at nearly the same width (1.0 and 0.8 um) so that only length sets the threshold difference. The length term still scales with the corner (the corner libraries multiply it by 0.66 at ff), which leaves the fast corner as the open case for the core.

Uncompensated drift is positive, not negative
---------------------------------------------

The plan expected a mobility exponent near 2.4, so that an uncompensated core would fall by about 1300 ppm/C. The device bench reads 1.99 at the maximum-gm point, and at the core's low overdrive the loop behaves as if the exponent were lower still: with MR and MN3/MN4 at the same width and similar length the current rose by 1300 to 2300 ppm/C. The threshold difference therefore has to make MR's threshold lower than that of MN3/MN4, not higher. MR is now 31 um long against 24 um, which gives 86 ppm/C for the core at typical.

Start-up injector leakage masked the core drift
-----------------------------------------------

The first injector MSI was a 1 um / 4 um NMOS. With its gate at 0 V it still leaked 3.2 nA into vgp at ff and 70 C, and 180 pA at typical, which raised I_C by up to 50% at ff and grew with temperature. That leak flattened the core's drift at typical by accident. MSI is now two minimum devices in series. On the first core this held the start-up's effect on I_C to 1.1% or less at every corner tried. The core was retuned after the change.

Core line error from DIBL in MN2
--------------------------------

Without NMOS cascodes, MN2's drain followed vgp and therefore vdd, while MN1's drain sat at its own V_GS. DIBL moved V_X by 3.2 mV over 1.08 to 1.32 V, and the core current moved by 10%, which is 43 %/V. The diode-stacked cascodes MNC1 and MNC2 now hold MN2's drain near MN1's, and in a trial run the core alone moved 2.6 %/V at typical and 4.5 %/V at ff and 70 C, which is still too much (see the pending list).

Core cascode gate starved at power-up
-------------------------------------

The core's PMOS cascode gate vcpc is set by the weak diode MB, which carries no current while the core is dead. On a 10 us ramp at ss, 1.08 V and 0 C, vcpc sat 0.19 V below vdd and the cascodes stayed nearly off although the injector pulled vgp low, so the core took 134 us to settle. vcpc is now a port of fb_core, and the start-up pulls it down through MSC/MSC2 while node S is high. Both pull-downs sit above the en switch, so no start-up current flows while the block is disabled.

Trim mirror: unit size, diode connection and leakage
-----------------------------------------------------

A 1 um / 4 um unit at 1.43 nA needs a negative V_GS at ff and 70 C, so the unit is 0.3 um / 20 um. At that current the unit's V_GS (0.13 V) is below the input's cascode drain, so the input diode is closed through a source follower (MF with the load MB) and compensated by the capacitor MK. Leg switches scaled with the leg passed up to 18.7 nA of gate tunnelling current at ff and 70 C, so every switch is minimum size. An off switch at V_GS = 0 still leaked 0.6 to 1.4 nA at ff and 70 C, so each leg has a PMOS that parks its switch source at vdd when the leg is off. The off legs now leak 2.4 pA in total.

Tree sink error from stacked masters
------------------------------------

The first tree built its NMOS master as three series devices, each three units wide, to get half the W/L of a sink at four times its area. In the ``function`` bench at typical the sinks came out 3.4% above the sources. A single-device master cut that to 1.5%, and the rest followed the V_DS difference between the master and the sinks, whose cascode sat in triode at the vcn that the cascode bias gives. The tree now builds masters and outputs from the same fingers with no stacks, and the NMOS master's own diode-connected cascode sets the sink cascode gates, so each sink's mirror runs at the master's V_GS. The ``function`` bench gives 250.86 nA for the sinks and 251.09 nA for the sources at typical.

The core starts without its start-up
------------------------------------

Two planted start-up slips, the sense gate on vgp and the enable switch's gate on vss, did not leave the core at rest: in the ``startup_fast`` bench the outputs still reached about 250 nA. With the enable switch off they settled 62 us after the ramp at typical, 25 us at fast and 398 us at slow_1p08V_0C, because leakage alone lifts this core out of its zero state. A third slip, the injector's gates on vgr, latched the injector on once the core ran and drove the outputs to several uA. The planted fault is therefore the disable PMOS with its gate on vss, which holds vgp up against the injector (outputs of 15 to 75 nA). The slow self-start at the slow corner is why the start-up stays in the design.

The resized core: threshold step and corner spread
--------------------------------------------------

The first core cancelled its drift with a 1 to 7 mV threshold difference that came from channel length alone, at an MR overdrive near 50 mV. A 1 mV step of MR's threshold moved the current by 2.1%, and the common sigma over 30 mismatch samples was 9%. We first tried the textbook cure, MR and MN3/MN4 of equal width and length on one gate, which leaves I_C proportional to mu U_T^2. In trial runs of the core with ideal PMOS mirrors, the slow and fast libraries then drifted apart by 1100 to 1900 ppm/C at any one V_GR (slow rising, fast falling), and the gap grew with the overdrive. Wider and longer devices made the fast corner worse (MR 4 um by 400 um gave 3900 ppm/C there). The kit's corner libraries scale the width and length terms of mobility and threshold (muew, dphibl, dphibw), so a long 1 um device does not track between corners in the way the equation assumes.

The core keeps MR and MN3/MN4 at 1 um width on one gate and sets the drift with two inversion levels: V_GR near 0.48 V (MR 1/129, MN3 and MN4 1/172) and MN1/MN2 at W/L 5/16. The overdrive of about 0.3 V brings the threshold step down to about 1.2%, and the remaining corner spread is shared out, so the core drifts 80, 283 and 372 ppm/C at tt, ss and ff in the sizing runs. A larger overdrive (V_GR 0.56 V) gave 0.75% for the step but -360 ppm/C at typical and -600 ppm/C at ff, so the sensitivity target of 1% is traded for the drift.

MN2 out of saturation when hot
------------------------------

With the cascodes MNC1 and MNC2 at the same current density, MN2's drain sat at vgn, and vgn (MN1's V_GS) falls to 60 to 90 mV at ff and 70 C. MN2 then had V_DS near 2 U_T, lost current as the temperature rose, and the fast corner drifted over 1000 ppm/C. MNC1 is now a narrow, long diode (0.3/6) at about 320 times the current density of MNC2, which lifts MN2's drain about 150 mV above vgn. MN1's own drain still equals its V_GS, and its small loss of current above 50 C at ff is what bends the fast corner's drift curve upwards at the hot end.

Removing the diode cascode moved the slow corner
-------------------------------------------------

The low-voltage cascode on the mirror's diode (MC2, diode taken at its drain) runs with only about 90 mV across it at ff and 70 C. Taking the diode at MP2's own drain and dropping MC2 cured that, but MP2 then sat 0.25 V further from the other mirror units in V_DS, and the slow corner's drift went from 283 to 541 ppm/C in a trial run. MC2 stays, and its thin margin at ff is recorded by the ``op`` bench.

Trim input headroom over the corners
------------------------------------

With a plain source follower closing the trim input's diode, itrim moved about 0.37 V between ss at 0 C and ff at 70 C, because vgt and the follower's V_GS both fall with the corner. The window was only 0.17 V wide (at most 0.55 V at ss for the core's cascoded copy, at least about 0.38 V at ff for the input cascode's margin), so no follower size fitted. A boost device MX, driven from the drain of a replica leg in the array, now raises the follower current when the mirror runs fast, and a 10/10 NMOS capacitor on that drain keeps the loop's phase margin near 60 degrees. The NMOS gate capacitor MK on itrim leaked 1.3 to 1.6 nA at ff and 70 C and is now a PMOS in accumulation (30 pA).

Leakage with en low
-------------------

Pulling the trim mirror's gate line to vss was not enough: at ff and 70 C each unit still passes about 0.44 nA at V_GS = 0, and 28 nA reached iset with every bit high. Each leg and the base now have a small PMOS, gated by en, that parks the mirror drain at vdd, which turns the cascodes off from iset. In the tree a sink with its gate at vss still leaked 8.6 nA at ff and 70 C through its cascode, so each sink's inner node is lifted by a PMOS while en is low.

Cascoded PMOS master at the fast corner
---------------------------------------

PSP's saturation voltage does not fall below about 4.2 U_T (124 mV at 70 C). In a cascoded diode the mirror and its cascode share the master's own V_SG, 291 mV at ff and 70 C, and both cannot keep 50 mV, whatever vcp is. The tree's PMOS master is now a plain diode, which puts the outputs 0.3 to 0.9% below I_T (common to all eight, so trim removes it). The NMOS master now runs at the sinks' V_DS under its own cascode, closed through a weak follower, and a separate generator holds the sink cascodes' gate so that the sink mirrors sit near 180 mV at every corner.

Slow settling of the resized core
---------------------------------

The resized core first had MR, MN3 and MN4 1 um wide and 129 to 172 um long, and it missed the 100 us settling rows on the extracted cells (startup_fast 173 to 212 us, startup_settle 152 to 172 us, enable_restart 155 to 166 us). The start-up injects until V_GR passes the sense device, which leaves the core near 60% of its current, and V_GR then crept to its final value with a time constant near 50 us: vgr carried about 4 pF, and the loop's net conductance there is only the difference between the gm of the MN3/MN4 stack and MR's, well under 0.3 uS. A weaker sense device (MSS 0.15/4 in place of 1/1) was tried and gave 141 to 168 us.

Halving the width and length of MR, MN3 and MN4 keeps their W/L and quarters the capacitance on vgr. They are now 0.5/86 and 0.5/142, slightly longer than half so that the overdrive rises (V_GR 0.58 V at typical), which also brings the 1 mV threshold step under 1%. At 0.5 um width the generator's metal2 end pads sit 0.18 um from the gate strips that run down both sides, under the 0.21 um rule, so these three devices are drawn with metal1 pads only and each end that needs metal2 gets a via1 landing just beyond the device.


Centring the outputs at mid code
--------------------------------

With itrim a full copy of a 54 nA core, the 35-unit trim input put the outputs at 272 nA at code 32, and the ``function`` bench read 8.75% at typical against the 5% of function_typ. The itrim copy was first narrowed to 1.84/20, drawn as two 0.92 um halves, but at that width the generator's metal2 end pads fail the metal2 spacing rule next to the gate strips, as they do on the 0.5 um core devices. MP7 is now 2/21.74, two full-width halves made longer, which gives 50 nA at typical and 0.45% at mid code in the extracted run of the README.

Restart after en rises
----------------------

With en held low the disable PMOS keeps vgp at vdd and the start-up's node S sits high. When en rises the injector, two minimum-size devices in series with the enable switch MSE (1/0.5), pulls vgp about 70 mV below its final value before V_GR passes the sense device MSS. The mirror then drives V_GR to 0.84 V at ff and 70 C (0.55 V final), and the outputs overshoot to about 670 nA and decay with a time constant near 20 us, which puts the restart at 99.8 to 109 us. The supply-ramp start settles sooner because the injector works while the supply is still rising.

Two further attempts were tried on the extracted netlist of the present cells, with one device's size edited in the netlist and nothing redrawn (benches ``enable`` and ``startup_fast``, on the cells of ``signoff run signoff/fantail_bias.toml`` of 2026-12-22 22:07 UTC):

- A weaker enable switch limits the injector's current. MSE at 0.15/8 gave 84, 86 and 79 us (ff, tt, ss) and 0.15/16 gave 66, 39 and 50 us, but the supply-ramp start slowed to 118 us (0.15/8) and 126 us (0.15/16) at ff, over its own 100 us row. Even 0.15/4 gave 110 us there. At 0.15/20 the typical run stopped on a time step too small just after en rose.
- A stronger sense device stops the injector at a lower V_GR. MSS at 3/1 gave 105 and 104 us (ff, tt) and 8/1 gave 91 and 104 us, and 8/1 slowed the supply-ramp start to 125 us at ff.

Neither is kept. The injector's strength is shared by both kinds of start, and the restart would need a start-up that stops injecting as vgp nears its final value, which is a change of mechanism.

That change is now in (see the next two entries). The start-up injects through a long limiter, and it stops once a copy of the core current has charged a capacitor. The ``enable`` bench settles in 58 us at fast_1p32V_70C and 51 us at typical, 70 C and 1.08 V (``signoff sim`` of 2026-12-23 01:18 UTC).

Slow core settling mode
-----------------------

After the start-up let go, V_GR crept to its final value with a time constant of 20 to 25 us at every corner, so the supply-ramp start took 87 us at typical and 113 us at typical, 70 C and 1.08 V. vgr is the slow node. It carried MR (0.5/86) and MN3/MN4 (0.5/142 each), 185 um^2 of gate, charged by one PMOS copy of I_C, and the core's own positive loop cancels most of its conductance: the ``loop`` bench reads a loop gain of 0.72 at the operating point at typical (slope of the returned against the forced current at the crossing), so the mode decays 3.6 times slower than the node alone.

The vgr branch now runs at 2 I_C. MP3 has four 1/20 halves and its cascode MC3 is 4/1, and MN3/MN4 are 0.5/71, so the self-cascode keeps its overdrive at twice the current with half the gate area. MR went from 0.5/86 to 0.5/88 to set the drift. With the old start-up this alone brought the ramp start to 42 us at typical and 55 us at typical, 70 C and 1.08 V, in trial runs of the whole block on the extracted cells with the devices edited in the netlist. It also moved the drift toward the 200 ppm/C target (next entry but one).

The start-up's sense branch never switched off
----------------------------------------------

The old start-up pulled its node S up with MSP (0.15/40, gate on vss) and held it low with the sense device MSS once V_GR was live, so MSP's current flowed for as long as the core ran: 143 nA at typical, 96 nA at slow and 183 nA at fast, 16% of the own power at typical.

The new start-up has no sense branch. A PMOS copy MCP (1/20, half of I_C) charges node cs, which carries a 12 um x 12 um cap_cmim CS to vss. A NOR of cs and enb drives the injectors' gates (S), so the injection stops once cs passes the NOR's threshold, and S is also low while en is low. Once cs has reached vdd, MCP has no drain-source voltage and carries nothing. The injection runs through a long NMOS limiter MSL (0.15/120) whose gate is S, so no gate of any size sits at vdd after start-up. With an ammeter on MSL in trial runs of the whole block on the extracted cells, the injection peaked at 148 to 259 nA during the 10 us ramps at tt, ss, ff and ff at 0 C. en low empties cs through two minimum NMOS in series, and the disable PMOS MDP holds vgp at vdd as before. In the ``startup_fast`` bench the start-up draws 0.02 nA at typical and 0.05 nA at typical, 70 C and 1.08 V (``signoff sim`` of 2026-12-23 01:18 UTC, row startup_idle).

Start-up trials that were not kept
----------------------------------

These were trial runs of the whole block on the extracted cells, with the start-up or core devices edited in the netlist and nothing drawn:

- A latch (S set by the MIM kick or by en low, reset by MSS on V_GR, with MSP gated from the latch's other node) removes the standing current, but on a 10 us ramp at fast_1p32V_70C it came up in its wrong state: MSS leaked more than the kick lifted S, so no injection ran and the core took 230 us to start on its own leakage. Its inverter and a 0.15/20 keeper also drew 25 nA at that corner.
- The copy-and-capacitor start-up with the old enable switch MSE (1/0.5) in the injector path overshot on restart: V_GR went to 1.2 V and the outputs to 1.7 uA at fast_1p32V_70C, and the restart took 104 us. A long MSE limited the current, but MSE's gate then sat at vdd for good (a review measured 43 nA of gate current from en at ff and 70 C for 0.15/40), so the limiter moved into the injector path with its gate on S.
- MN1/MN2 built of 5/16 units two in series and two in parallel (four times the gate area on vgn) gave 96 and 186 ppm/C at ss and ff, but vgn became the slow node and the settling time scattered between 21 and 122 us over small changes of the start-up's sizes, and one run stopped on a time step too small at en rise. It is not drawn.
- With the limiter at 0.15/80 the typical ramp run stopped on a time step too small at 3.6 us. 0.15/120 runs at every corner and crossing tried.

The start-up's design target of 60 us is missed at some points. Over the limiter length and the size of CS, the hot points want a longer injection and the typical and cold ones a shorter one: with CS at 12 um the worst of eight points was 66 us (0.15/120), with CS at 10 um 80 us at typical, 70 C and 1.08 V. What remains after the release is the core's own slow mode from a V_GR that overshoots by about 0.08 V.

Drift of the nominal die at each corner
---------------------------------------

The box drift of the outputs and the signed slope of a line through 0 and 70 C (sinks at code 32, trial runs of the whole block on the extracted cells):

.. list-table::
   :header-rows: 1

   * - Core
     - tt box / slope
     - ss box / slope
     - ff box / slope
   * - before (MP3 one unit, MN3/MN4 0.5/142, MR 0.5/86)
     - 111 / +83
     - 371 / +371
     - 315 / -198
   * - vgr branch at 2 I_C, MN3/MN4 0.5/71, MR 0.5/86
     - 118 / -53
     - 114 / +52
     - 246 / -123
   * - the same with MR 0.5/88 (drawn)
     - 91 / -9
     - 124 / +72
     - 197 / -32
   * - the same with MR 0.5/90
     - 69 / +34
     - 135 / +90
     - 198 / +59

The slow corner rises with temperature and the fast one falls, and the fast corner is bowed (251.7, 249.2 and 251.2 nA at 0, 35 and 70 C for MR 0.5/88), so its box figure stays near 200 ppm/C whatever the slope. The corner libraries scale the width and length terms of mobility and threshold, and a longer MR (lower current) tilts every corner up, the fast one most. The drawn sizing holds the outputs at or under the 200 ppm/C target at all three corners in these runs. The drawn core alone reads 96 to 226 ppm/C in ``signoff run signoff/fb_core.toml`` (2026-12-23 01:54 UTC, row core_tc), with its 226 ppm/C at fast_1p32V_70C, over the target there.

Mismatch of the core pair
-------------------------

The offset of MN1/MN2 across V_X (about 63 mV) sets most of the spread of the drift over mismatch samples (row tc_mismatch) and of the common error (row common_sigma). A first trial on the earlier core, with MR, MN3 and MN4 1 um wide, built MN1/MN2 of 5/16 units two in series and two in parallel and gave 78, 195 and 267 ppm/C nominal drift (tt, ss, ff), but it was not run over mismatch samples. On the present core two remedies were tried in the schematic of the core (``signoff sim`` of benches ``temperature`` and ``mismatch`` with 30 samples at typ_1p20V_27C, and ``startup_fast`` and ``enable`` at fast_1p32V_70C). The present core gives 89 to 439 ppm/C over the samples, a common sigma of 4.33%, 86.6 us for startup_fast and 107 us for enable_restart in these schematic runs.

- MN1 at 10/32 and MN2 at 80/32 (four times the area, the same W/L) moved the inversion level and the nominal drift went to 542 ppm/C at typical, with 302 to 926 ppm/C over the samples.
- MN1 and MN2 built of their 5/16 units, two in series and two in parallel, keep each unit's operating point. The drift stays at 137, 313 and 221 ppm/C (tt, ss, ff), the samples give 72 to 366 ppm/C, so tc_mismatch is met, and the common sigma falls to 3.15%. But the four-fold gate capacitance on vgn slows startup_fast to 109 us and enable_restart to 116 us at ff.

The series-parallel pair is therefore not drawn. It would need a faster start-up first, and the common sigma would still miss 3%, because MR, MN3 and MN4 add their own threshold spread.


Run time of the model bench
---------------------------

The model bench first stepped the trim code with ``alter`` and an ``op`` at each code, as the trim search does with a fresh deck each time. On the extracted block one operating point takes about 3.4 s (near 1000 Newton iterations on 1914 equations), and even a dc sweep of the code source needs about 1.7 s a step, because each code switches legs on and off. All 64 codes took 3 min 38 s at one corner, too long for a fault run at three corners. The bench now sweeps codes 0, 21, 42 and 63, predicts the code from a line through them, and settles it among the three codes around the prediction. With the temperature, supply and core sweeps it takes about 45 s a corner.

Trim pins held still in the line bench
--------------------------------------

The pins deck drove each trim pin from a source whose DC value was the corner's supply times the bit, so a dc sweep of vsupply moved vdd under pins that stayed put. The line bench then read 1.97 %/V at typical and 2.04 %/V at slow. In the block the pins come from logic on vdd, so the deck now makes them (and en) follow the supply, and the ``signoff run signoff/fantail_bias.toml`` of 2026-12-22 22:47 UTC reads 2.91 %/V at typical and 3.34 %/V at slow. That is still inside the 4 %/V row but over the 2 %/V design target of the error budget. The trim bench and the model bench already swept the supply with the pins following it, so the accuracy and model rows did not move.

Gain margin of the core's loop
------------------------------

The stability bench cuts the core at the gate of its PMOS diode MP2. With the diode gone the core's own positive loop latches, so the cut loop has one pole in the right half plane and its return ratio is about -1.35 at DC. The closed loop is stable, but only 2.5 to 3.2 dB of the diode's gain may be lost before the core latches, against the 10 dB of row loop_gain_margin. The same margin shows as the core's positive loop gain at its live point, 0.71 at typical in the ``loop`` bench (slope of the returned against the forced current at the crossing), which row core_loop only requires to fall through unity once.

The loop gain has a floor. MN2 runs in weak inversion with its body on vss, so its current follows K I exp(-V_X / U_T), and MR carries G_R V_X. Eliminating V_X gives a loop gain T0 = (1 + a g) / (1 + a), where a = V_X / U_T = ln K (2.08 for K = 8) and g is the relative change of MR's conductance for a relative change of the current, through V_GR. Even with g = 0 the loop gain cannot fall below 1 / (1 + ln 8) = 0.325, which is 9.8 dB, and 10 dB needs K above 8.7 with g near zero. Here g is about 0.58, because V_GR follows the current through the self-cascode as MR's overdrive does. With g = 0.5, no K reaches 10 dB.

These were tried (``stability`` and ``loop`` at typ_1p20V_27C, ``signoff sim`` of 2026-12-23):

- The previous core (MP3 one unit, MN3/MN4 0.5/142): 2.46 to 3.23 dB over the three corners, extracted cells (00:50 to 00:53 UTC).
- The drawn core with the vgr branch at 2 I_C: 2.74, 2.67 and 3.24 dB at tt, ss and ff, extracted cells (01:45 to 01:47 UTC).
- MN2 at K = 16 on the schematic: loop gain 0.67, 3.45 dB (the ``loop`` bench; the stability bench's transient stopped on a time step too small at 3.9 us). MR shortened to 0.5/60: 0.69, 3.2 dB. MN3/MN4 four times wider to move them toward weak inversion and lower g: V_GR fell to 0.12 V and the core did not start (01:48 to 01:49 UTC).

The row stays in the pending list with its best figure. The same runs give the core 51 to 56 degrees of phase margin.

Ringing of the tree's NMOS master loop
--------------------------------------

The tree's NMOS master runs at the sinks' V_DS under its own cascode, and the weak follower MNF closes its loop from tn to the sinks' gate line vgnm. The stability bench read 26.6 to 27.4 degrees of phase margin at the three corners with unity gain near 330 kHz, and a 2.5 nA step (2%) into tn at typical overshot by 48% and rang three times above 1% of the step on the sinks (bench ``tree_step``, ``signoff sim`` of 2026-12-23 00:53 UTC). vgnm carries the gates of four sinks and the master, and the follower's own current sets the second pole.

A capacitor on tn to vss would need about 4 pF for 60 degrees, and the MOS capacitors tried leaked 0.1 to 28 nA into a 125 nA node. A 0.49 pF cap_cmim (CF, 18 um x 18 um) now sits across the follower from tn to vgnm, so tn reaches the gate line directly at high frequency, and the follower's bias MNFB went from 3.5/11 to 2.4/11 (26 nA at typical). The loop has 72 to 76 degrees at the three corners, and the same step overshoots by 6% and rings once (01:35 UTC). CF lies on Metal5 and TopMetal1 over the existing devices, so the cell did not grow. A smaller MNFB (1.5 um, 14.5 nA) gave 74 to 79 degrees, but it lowered tn and raised the sinks' drift by 2.6 ppm/C at typical and 6.6 ppm/C at slow, so it was not taken.

PTAT voltage from an NMOS pair
------------------------------

The first PTAT pair was NMOS, like the core's. The device bench showed why that cannot work here: an lv NMOS of 4/8 at 5 nA needs 10 to 12 mV less gate voltage at a V_DS of 0.8 V than at 0.15 V, from DIBL in weak inversion, and the diode of such a pair has only 15 to 100 mV of V_DS at ff and 70 C. The same DIBL is why the core's V_X reads 63 mV against U_T ln 8 = 54 mV. A PMOS of the same size moves 0.15 to 0.2 mV, and a PMOS diode keeps 170 mV or more at ff and 70 C. fb_ptat's pair is PMOS, with both sources' bodies on vdd, so V_P = U_T ln K with no slope factor.

Gate tunnelling at the follower's high-impedance node
-----------------------------------------------------

With thin-oxide NMOS for the flipped follower MD and the fold MO, MB carried 1 to 7% more current than its sink NB at ff: the difference left D_B through MD's and MO's gates, 0.14 nA at 0 C and 0.26 nA at 70 C, and it bent the reading down at the hot end. The pair itself, in thin oxide, showed the same at its gate: 14 to 40 pA into MB's gate at ff from 0 to 70 C (1.4% of I_B at 70 C), which raised V_P above 50 C and put the fast corner's error over 1 C. Every device whose gate sits on D_B or G is now thick oxide (sg13_hv_nmos, sg13_hv_pmos). The thick-oxide pair gave a V_P that falls about 0.9% against T over 0 to 70 C, with little curvature and the same slope at every corner, which the -I_B term then cancels.

Mirror gains in the PTAT output path
------------------------------------

The fold (MO against MD) and the output mirror (MQ against MQO) run at 1 to 10 nA in weak inversion. A threshold offset there gives a gain of exp(dV_T / n U_T), which drifts with temperature, so the one-point calibration leaves (T - T0) dV_T / (n U_T0). That is 3.5 times the error of the same offset on V_P. MO first had 2 um^2 of thick oxide, and the worst of 30 dies read 20 C. Larger fold units, a fold of two units against eight and two MQ units against twenty brought it to 3.6 C, 2.75 C and 3.65 C (the last with the output mirror's unit cut to a quarter for settling, 2.84 C in the whole run of 09:41 UTC). The error budget's probes put most of it on MO and MQ. The row stays open with three records in doc/attempts/.

A positive loop through the header
----------------------------------

The core copy MPD first sat on vddp, the rail behind fb_ptat's header. The header's drop, driven by the output current, then changed MPD's V_SG and with it I_B, and D_B, MD, the output current and the header's drop closed a positive loop. The stability bench read the follower's loop gain as negative at DC, with a right-half-plane pole near 10 Hz. MPD now sits on vdd, where vgp is referred, with a thick-oxide switch MPS in its drain.

The enable logic between leakage and a ramp
-------------------------------------------

With the NAND and the header in thin oxide, fb_ptat's own supply current with en_ptat low read 4.2 nA at fast_1p32V_70C, against 1 nA, most of it gate tunnelling. An all-thick-oxide NAND read 0.69 nA, but on the extracted cell the 10 us ramp at slow_1p08V_0C then stopped on a time step too small at 5.4 us in the function and startup_fast benches: below the thick-oxide threshold no NAND device conducts and enb floats on its wiring capacitance while the header's gate goes with it. Thin-oxide NMOS in the stack fixed the ramp and brought back 1.7 to 4 nA of leakage. The NAND now has thin-oxide PMOS pull-ups (0.3/2), which pull enb up early in a ramp with en_ptat low, a thick-oxide NMOS stack, and a thick-oxide MOS capacitor (10/10) from enb to vdd that holds enb up in a ramp with en_ptat high, until the stack conducts. The off current reads 0.32, 0.24 and 0.88 nA at typical, slow and fast.

Floating nodes behind the header
--------------------------------

With only the pair's gate parked while en_ptat was low, every node behind the header (vddp, S, D_B, q and the cascode nodes) was set by leakage alone. The block's DC sweeps then failed or jumped to the core's zero state: in the first whole run the temperature, line, trim and model benches printed no figure at typical, and the model's supply sweep at fast later read a line term of -4.5. Every such node now has a thick-oxide pull-down on enb (vddp, D_B, q, sd, qd, op and qp), and the sweeps hold at every corner.

Cascode gates on a core node
----------------------------

MDC and MOC first had their gates on the core's vgr. Once the cell parked its nodes at vss while off, their channels sat at 0 V under a 0.58 V gate, and the tunnelling current that vgr then fed changed the core by 0.2% at typical and 0.7% at fast_1p32V_70C between en_ptat low and high, against 0.1%. With their gates on q the cut at MD's gate read the follower loop as positive at DC, because q follows MO's current and MDC's gate moved MD's drain. The gates now sit on vcp, from the cascode bias, which no loop of the cell reaches, and the mode change reads 0.016, 0.011 and 0.052%.


Loop gain of the PTAT follower outside the sweep
------------------------------------------------

The stability bench first stopped on the PTAT follower loop: its DC gain is 73 dB with the dominant pole near 4 Hz, so at the sweep's first point (1 Hz) the phase was no longer real. From 0.1 Hz the loop's phase margin was clear, but the extracted cell's capacitance between MD's drain and gate wiring leaves a floor near -30 dB whose phase reaches -180 degrees only above 10 GHz, so the gain margin was undecided at the top of the sweep. The sweep now runs from 0.1 Hz to 1 THz, and the loop reads 84 degrees and 25 dB.

A time step too small in the PTAT decks
---------------------------------------

The ptat decks first stepped at 0.2 us, and the first transient stopped on a time step too small during the ramp at slow_1p08V_0C. A rerun with a finer step in the same control block completed, but signoff still counted the aborted run as the bench's error. The decks now step at 0.1 us throughout.

A time step too small in the supply dip deck
--------------------------------------------

In the first crossings run after fb_ptat joined the block (``make crossings`` started 2026-12-23 19:10 UTC), the ``supply_dip`` deck at slow_1p08V_0C stopped on a time step too small at vdd during the supply's return ramp. That deck still stepped at 0.2 us. It now steps at 0.1 us, as the PTAT decks do, and at slow_1p08V_0C it completes, with the outputs back within 1% 65.5 us after the ramp (``signoff sim`` of supply_dip on signoff/fantail_bias.toml, 2026-12-23 19:30 UTC).

Sinks of the PTAT cell out of a tie's reach
-------------------------------------------

The kit's latch-up rule LU.b asks that every part of N+Activ in the p-well lie within 20 um of a substrate tie. fb_ptat's 0.3/50 um sinks (NA, ND, NB and their two dummies) had ties only in the channels at their two ends, so the middle 14.5 um of each lay up to 27.25 um from one (``make latchup`` on the layout before the fix, 2026-12-24 15:42 UTC). signoff's drc passed, because the kit's KLayout deck passes a device when any part of it reaches a grown tie. A contacted substrate column now runs up every gap of the row and past both end units, so every unit has the same ties beside it, and the farthest N+Activ of the cell is 16.64 um from a tie. ``make check`` runs ``scripts/latchup.py``, which measures every part, on all six cells.

Outer tie column beside the end of a channel tie
------------------------------------------------

The first cut of those columns left the one right of the last dummy 0.2 um from the end of the channel's vss tie, against the 0.21 um of Act.b (``signoff run signoff/fb_ptat.toml --only drc,lvs``, 2026-12-24 15:44 UTC, at (43.5, 1.35)). The vss ties above and below the row now reach both outer columns, and drc passes on all six cells.
