fantail-bias datasheet
======================

fantail-bias is a nanopower current reference with a bias distribution tree for a low-power radio on IHP SG13G2. From one 1.2 V supply it delivers four 250 nA cascoded sinks and four 250 nA cascoded sources, for the LNA, mixer, VCO and baseband. The reference is a resistorless beta multiplier whose resistor is a long NMOS in triode (MR), driven by the self-cascode MN3/MN4, so the mobility's fall with temperature is balanced by the rise of MR's overdrive as the threshold falls. A 6-bit mirror trims the output to 250 nA at 27 C and 1.2 V, and an enable pin holds the whole block off.

The block is built only of the PDK's devices: sg13_lv_nmos and sg13_lv_pmos, thick-oxide sg13_hv_nmos and sg13_hv_pmos in the PTAT cell, two cap_cmim (the start-up's timing capacitor and the tree loop's compensation) and the PTAT cell's rppd resistor. Its six leaf cells are drawn, and every figure below that says extracted was simulated on the cells' extracted netlists with the estimated wire loads between them. In every drawn cell each part of N+Activ in the p-well lies within 20 um of a substrate tie, the kit's latch-up rule LU.b, as ``make latchup`` measures it on every part of a device rather than on any part as the kit's KLayout deck does.

Block diagram
-------------

::

                en                                trim0..trim5
                 |                                     |
         +-------v------+                              |
         |  fb_startup  |                              |
         +--+---+---+---+                              |
            |   |   | vgp, vgr, vcpc                   |
         +--v---v---v---+  itrim   +-------------------v+  iset   +---------+--> isrc_lna, isrc_mix, isrc_vco, isrc_bb
         |   fb_core    +--------->|      fb_trim       +-------->| fb_tree |--> isnk_lna, isnk_mix, isnk_vco, isnk_bb
         +------+-------+          +---------^----------+         +----^----+
                | icas                       | vcn                      | vcp
                |             +--------------+--------------------------+--+
                +------------>|               fb_cascode_bias              |
                |             +------+-------------------------------+-----+
                |                    | vcn                           | vcp
                | vgp         +------v-------------------------------v-----+
                +------------>|                  fb_ptat                   +--> iptat
                              +----------------------^---------------------+
                                                     | en, en_ptat

The core's current I_C (about 50 nA) leaves on the cascoded copy itrim. The trim mirror has an input of 35 units, a base of 56 units that is always on and six legs of 1 to 32 units, so it hands the tree I_C (56 + code) / 35. The tree doubles that into each of the eight outputs. At code 31.5 the mirror gives 125 nA for I_C = 50 nA, and the outputs sit at 250 nA.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - en
     - input
     - high enables the block, low holds the core and every output off (CMOS level at vdd)
   * - trim0 to trim5
     - input
     - trim code, trim5 is the MSB (CMOS levels at vdd)
   * - isnk_lna, isnk_mix, isnk_vco, isnk_bb
     - output
     - 250 nA cascoded NMOS sinks, from 0.35 V to vdd
   * - isrc_lna, isrc_mix, isrc_vco, isrc_bb
     - output
     - 250 nA cascoded PMOS sources, from 0 V to vdd - 0.35 V
   * - en_ptat
     - input
     - high turns the PTAT output on, low leaves only leakage in fb_ptat (CMOS level at vdd). en low turns iptat off whatever en_ptat is
   * - iptat
     - output
     - PTAT current for the temperature sensor, about 100 nA at 27 C, cascoded PMOS source, from 0 V to vdd - 0.35 V

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Sink pin voltage
     - 0.35 V to vdd
   * - Source pin voltage
     - 0 V to vdd - 0.35 V
   * - Process corners simulated
     - typ_1p20V_27C (tt, 1.2 V, 27 C), slow_1p08V_0C (ss, 1.08 V, 0 C), fast_1p32V_70C (ff, 1.32 V, 70 C)

Every output in the benches is loaded by the next stage it will drive, a cascoded current-mirror input (``tb/next_stage.spice``), on a supply that follows vdd.

Trimming
--------

The code is chosen once at 27 C and 1.2 V: it is the code whose mean output over the eight pins lies nearest to 250 nA. The bench does this by successive approximation followed by a check of the next code up. One step is 1/(56 + code) of the output, 1.79% at code 0 and 1.14% at code 31, so the code leaves at most half a step of error. The code can move the output by 36% either way around mid-span, which covers the spread of I_C over corners and dies with room to spare (rows trim_room_high and trim_room_low). After trim the output drifts only with temperature and supply.

Start-up and enable
-------------------

The core has a stable state at zero current, so a start-up brings it up. While the supply ramps, or when en rises, the start-up pulls the core's PMOS mirror gate vgp and cascode gate vcpc down through a long limiter (150 to 260 nA during a ramp in trial runs on the extracted cells, see the failure notes). A copy of half the core current charges a 0.22 pF MIM capacitor, and once that node passes a NOR gate's threshold the injection stops. The capacitor then sits at vdd with no current through the copy, so the start-up draws nothing once the core runs (row startup_idle, at most 0.26 nA in the run of 2026-12-23 03:22 UTC). en low empties the capacitor and holds vgp at vdd, so the next rise of en starts the core again.

The start-up fires once per ramp or rise of en. A supply dip does not re-arm it unless the dip is deep enough to empty the capacitor, but the core itself rides through dips: in the ``supply_dip`` bench the supply falls to 0.3 V for 20 us, and the outputs are back within 1% 98.7, 63.1 and 92.5 us after the supply has recovered at typical, slow and fast (extracted, ``signoff sim`` of 2026-12-23 03:27 UTC). No row holds this case. A core held dead by some other event is restarted by toggling en.

PTAT output
-----------

iptat is a current proportional to absolute temperature for an on-chip temperature sensor. fb_ptat makes it from its own copy of the core's operating point. A thick-oxide PMOS pair in weak inversion shares one gate: MA (two units, diode) runs at I_A and MB (sixteen units) at I_B = I_A / 4, both set by NMOS sinks that copy the core current through MPD. With a common body the difference of their source voltages is V_P = U_T ln(8 I_A / I_B) = U_T ln 32, 89.6 mV at 27 C by the equation. V_P sits across 4000 um of 0.5 um rppd (40 segments of 100 um), and a flipped follower (MD) holds MB at exactly I_B, so MD carries V_P / R - I_B. A quarter of MD's current is folded into a cascoded PMOS mirror of ratio 10, which is iptat. The -I_B term is an intercept that cancels the resistor's +170 ppm/K and the pair's own slight fall of V_P / T, so the reading after a one-point calibration stays within 0.2 to 0.6 C.

The sensor reads the temperature as T = 300.15 K x iptat / iptat(27 C), with iptat(27 C) measured once per die at its supply. The error figures below are taken exactly that way, over 0 to 70 C at each corner's supply.

en_ptat high with en high turns the cell on. Either pin low opens a thick-oxide header in front of every branch of the cell and holds the pair's gate low, so that at the next turn-on MA charges it from below. The cell loads the core with one gate, MPD's on vgp, and the cascode bias with gates on vcn and vcp, so the settled bias outputs differ by at most 0.1% between en_ptat low and high (row ptat_mode). Each toggle of en_ptat disturbs the bias outputs before they settle, so en_ptat should be switched while the biased circuits are idle. While the cell is off, thick-oxide pull-downs park every node behind the header at vss. Own power is specified with en_ptat low, and iptat is subtracted like a source output when it is on.

The figures below come from ``signoff run signoff/fantail_bias.toml`` of 2026-12-23 09:41 UTC on the extracted cells (benches ``ptat``, ``ptat_error`` and ``compliance``). iptat is given at each corner's own temperature and supply.

.. list-table:: PTAT output
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - Parameter
     - typ_1p20V_27C
     - slow_1p08V_0C
     - fast_1p32V_70C
     - Unit
     - Limit
   * - iptat at the corner's temperature
     - 104.9
     - 86.6
     - 133.5
     - nA
     -
   * - Temperature error after one-point calibration, 0 to 70 C
     - 0.20
     - 0.27
     - 0.55
     - C
     - 1 (stretch 0.5)
   * - Reading change over 1.08 to 1.32 V at 27 C
     - 0.27
     - 0.29
     - 0.27
     - C
     - 1
   * - iptat and the cell's own current with en_ptat low
     - 0.32
     - 0.24
     - 0.88
     - nA
     - 1
   * - The cell's own current with en_ptat high, iptat excluded
     - 79.6
     - 67.2
     - 97.8
     - nA
     - 100
   * - Largest change of a bias output between en_ptat low and high, both settled
     - 0.016
     - 0.011
     - 0.052
     - \%
     - 0.1
   * - iptat within 0.1% after en_ptat rises
     - 45
     - 55
     - 38
     - us
     - 100
   * - iptat within 0.1% after a 10 us supply ramp
     - 81
     - 112
     - 60
     - us
     - 100
   * - Own power with en_ptat high, iptat subtracted
     - 1.07
     - 0.86
     - 1.70
     - uW
     - 1.5 at typical
   * - Change of iptat from 0 to 0.73 V at its pin
     -
     - 0.004
     -
     - \%
     - 2

Over 30 mismatch samples at typical, each die calibrated at 27 C on its own, the worst error lies between 0.31 and 2.84 C (mean 1.27 C), and 9 of the 30 dies exceed the 1.5 C row. The pair and its sinks give 0.51 C of sigma at 70 C in the per-device table of the error budget (threshold probes of 2026-12-23 09:55 UTC), the output path 1.26 C. Most of the spread comes from the gain of the output path: the fold and the output mirror run in weak inversion, where a threshold offset gives a gain that drifts with U_T and that a one-point calibration cannot remove. The settling after a ramp misses at slow_1p08V_0C by 12 us, because the pair's gate is left high by the ramp and NA discharges it at I_A. At the crossings of the corners (ff transistors with wcs resistors) the one-point error reaches 1.31 C (``signoff sim`` of ptat_error on the crossings configuration, 2026-12-23 09:57 UTC), because the -I_B term tracks the resistor only as far as the corner table pairs them. These three are listed as open.

The kit's rppd was checked in a trial deck before it was used (``signoff sim`` at typ_1p20V_27C, 2026-12-23 08:05 UTC): a 0.5 by 100 um segment reads 50.9 kohm at 27 C, its temperature coefficient over 0 to 70 C is +173 ppm/K, and its current noise is 4kT/R (0.57 pA/rtHz) at 1 MHz with a flicker term that reaches 3.8 pA/rtHz at 1 Hz, so the model carries both.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three corners, and typical is the typ_1p20V_27C corner. Rows measured at typical alone give only the typical value. Each figure says whether it comes from the extracted layout, the schematic or the model. Total accuracy is the systematic error after trim plus three sigma of the mismatch between branches. The common mismatch that moves all eight outputs together is listed apart, because the trim at 27 C and 1.2 V removes it.

.. generated: electrical

This table was generated by scripts/tables.tcl from signoff run signoff/fantail_bias.toml, 2026-12-23 09:41 UTC, signoff 1.6c and from signoff run signoff/fb_trim.toml, 2026-12-23 09:45 UTC, signoff 1.6c.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 22 40 8 8 8 7 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output current after trim
     - trimmed, 1.08 to 1.32 V and 0 to 70 C, bounds from the systematic error, 250 nA x (1 +/- 1.54%)
     - 246
     - 250
     - 254
     - nA
     - extracted
   * - Systematic error after trim
     - 1.08 to 1.32 V and 0 to 70 C, excluding mismatch, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 1.02
     - 1.02
     - 1.54
     - \%
     - extracted
   * - Total accuracy
     - systematic error + 3 x branch mismatch sigma, Typ at typ_1p20V_27C, Max from the worst corner
     -
     - 3.56
     - 4.08
     - \%
     - extracted
   * - Branch mismatch sigma
     - c4-corrected spread of the eight outputs, typ_1p20V_27C, mean of 30 samples
     -
     - 0.848
     -
     - \%
     - extracted
   * - Common mismatch removed by trim
     - spread of the mean of the eight outputs, typ_1p20V_27C, sigma/mean of 30 samples
     -
     - 4.38
     -
     - \%
     - extracted
   * - Error at mid code before trim
     - whole block from a ramped supply, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 0.286
     - 1.81
     - 1.81
     - \%
     - extracted
   * - Temperature coefficient
     - box method over 0 to 70 C, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 90.9
     - 90.9
     - 196
     - ppm/C
     - extracted
   * - Temperature coefficient over mismatch samples
     - box method over 0 to 70 C, 30 mismatch samples at each of typ_1p20V_27C, slow_1p08V_0C, fast_1p32V_70C, Typ is the mean at typ_1p20V_27C
     - 72.4
     - 141
     - 484
     - ppm/C
     - extracted
   * - Line sensitivity
     - 1.08 to 1.32 V, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 3.00
     - 3.00
     - 3.34
     - %/V
     - extracted
   * - Supply rejection
     - fractional current change over fractional supply change, derived as line sensitivity / 100 x 1.2 V, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 0.0360
     - 0.0360
     - 0.0401
     -
     - extracted
   * - Sink compliance
     - change of any sink from 0.35 to 1.0 V, at slow_1p08V_0C only
     -
     -
     - 0.687
     - \%
     - extracted
   * - Source compliance
     - change of any source from 0 to 0.73 V, at slow_1p08V_0C only
     -
     -
     - 0.00831
     - \%
     - extracted
   * - Start-up after a 10 us ramp
     - until every output stays within 1% of final, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 45.1
     - 66.1
     - 66.1
     - us
     - extracted
   * - Start-up after a 1 ms ramp
     - until every output stays within 1% of final, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 0
     - 0
     - 0
     - us
     - extracted
   * - Smallest output after either ramp
     - end of the 10 us and 1 ms ramp runs, the smaller of the two at each corner, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 249
     - 254
     - 254
     - nA
     - extracted
   * - Restart after en rises
     - until every output stays within 1% of final, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 61.6
     - 73.9
     - 73.9
     - us
     - extracted
   * - Output with en low
     - largest output, code 63, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 0.00597
     - 0.0218
     - 0.223
     - nA
     - extracted
   * - Own power
     - vdd pin current less the source outputs, times vdd, at typ_1p20V_27C only
     -
     - 0.977
     -
     - uW
     - extracted
   * - Core current
     - on its itrim copy, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 50.1
     - 50.8
     - 50.8
     - nA
     - extracted
   * - Trim code chosen
     - search at 27 C and 1.2 V, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 31
     - 31
     - 32
     -
     - extracted
   * - Trim half range
     - 100 (I63 - I0) / (I63 + I0), Typ at typ_1p20V_27C, Min and Max over the three corners
     - 36.0
     - 36.0
     - 36.0
     - \%
     - extracted
   * - Trim step at the chosen code
     - derived as 100 / (56 + code), Typ at typ_1p20V_27C, Min and Max over the three corners
     - 1.14
     - 1.15
     - 1.15
     - \%
     - extracted
   * - Model agreement
     - model output current against the transistors, 0 to 70 C, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 0.0735
     - 0.279
     - 0.731
     - \%
     - model against extracted
   * - Model box drift
     - the model's own box drift over 0 to 70 C, Typ at typ_1p20V_27C, Min and Max over the three corners
     - 54.1
     - 56.6
     - 120
     - ppm/C
     - model
   * - Area of fb_core
     - drawn cell, from signoff/fb_core.toml
     -
     - 9036
     -
     - um^2
     - extracted
   * - Area of fb_startup
     - drawn cell, from signoff/fb_core.toml
     -
     - 2700
     -
     - um^2
     - extracted
   * - Area of fb_cascode_bias
     - drawn cell, from signoff/fb_core.toml
     -
     - 1147
     -
     - um^2
     - extracted
   * - Area of fb_trim
     - drawn cell, from signoff/fb_core.toml
     -
     - 14152
     -
     - um^2
     - extracted
   * - Area of fb_tree
     - drawn cell, from signoff/fb_tree.toml
     -
     - 11467
     -
     - um^2
     - extracted
   * - Area of fb_ptat
     - drawn cell, from signoff/fb_ptat.toml
     -
     - 36396
     -
     - um^2
     - extracted

.. end generated: electrical

Rows that are not met are listed in ``signoff/pending`` with their best figures: the drift of the worst mismatch sample (tc_mismatch, 2 of 30 samples above 400 ppm/C at fast_1p32V_70C), the common sigma (common_sigma), the gain margin of the core's own loop (loop_gain_margin), and for the PTAT output the error over 30 dies (ptat_mismatch), the settling after a supply ramp at slow_1p08V_0C (ptat_settle_ramp) and the 0.5 C stretch at fast_1p32V_70C (ptat_error_stretch). The pending list also holds the parts still to build. The error budget's per-device table shows where the common sigma comes from, and the failure notes show why a beta multiplier of this kind keeps its own loop's gain margin near 3 dB.

Curves
------

The plots are drawn by ``make plots`` (``scripts/plots.py``) from the files of one ``signoff run signoff/fantail_bias.toml``. That run is named at the foot of each plot and in the captions below. Each output current is plotted as a magnitude.

.. include:: plots.rst

Real-number model
-----------------

``model/fantail_bias.sv`` is a real-number SystemVerilog model for transceiver simulations. Its inputs are the supply (real, volts), the temperature (real, C), the trim code and en, and its outputs are the eight currents (real, amperes). Each output is

::

   I_C  = ic0 (T / T0)^-m (vov0 + kappa (T - T0)) / vov0 (1 + line (vdd - vdd0))
   Iout = gain (1 + gain_tc (T - T0)) I_C (base + code) / input

with T in kelvin, and no current while en is low or vdd is below vdd_stop. The first line is the core's own equation, where mobility falls as T^-m and MR's overdrive rises as its threshold falls. The second is the trim mirror and the tree, with the mirrors' own small drift.

Every number comes from a parameter file, one for each corner. The model bench (``scripts/model_bench.tcl``, bench ``model`` of ``signoff/fantail_bias.toml``) writes it at the corner it runs at, from the extracted cells:

- the trim code, chosen at 27 C and 1.2 V as the trim bench chooses it,
- ic0, m and kappa from the core with its start-up and real loads, 0 to 70 C in 5 C steps,
- base from the code sweep at 27 C and 1.2 V,
- line from the block's supply sweep from 1.08 to 1.32 V, and vdd_stop from the same sweep taken on down to 0.5 V,
- the tree gains and gain_tc from the block at 0, 35 and 70 C.

The bench then runs the model in Icarus over 0 to 70 C at the corner's supply and code, and compares it with the block at every 5 C step, fitted or not. Only kappa / vov0 shows in the sweeps, so vov0 is held at 0.2 V and kappa is fitted. Between vdd_stop and 1.08 V the model carries on along its line term, and it is not held to the transistors there.

The parameter files of the three corners are kept in ``model/params/`` (``make model-params`` copies them from the run, and their first line names it). To run the model, compile it with your own testbench and pass the file of the corner:

::

   iverilog -g2012 -o sim model/fantail_bias.sv my_bench.sv
   vvp sim +fantail_bias_params=model/params/typ_1p20V_27C.params

The parameter file is a list of names and numbers, with comment lines that start with ``#``. The model stops with an error on a missing, repeated, unknown or garbled entry. ``model/fantail_bias_tb.sv`` is its self-checking testbench, run by ``make test`` with the known numbers of ``tests/cases/model_known.params``.
