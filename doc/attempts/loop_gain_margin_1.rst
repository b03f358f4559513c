Gain margin of the core's loop, attempt 1: the previous core
============================================================

The core before the vgr branch was doubled, drawn and extracted.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L in um)
   * - MN1, MN2
     - 5/16, and 8 units of 5/16 (K = 8)
   * - MR
     - 0.5/86
   * - MN3, MN4
     - 0.5/142 each
   * - MP1, MP2
     - 2/20, drawn as two 1/20 halves
   * - MP3 (vgr branch)
     - one 1/20 unit, I_C
   * - MNC1, MNC2
     - 0.3/6, 16/1

Run: the ``stability`` bench of ``signoff/fantail_bias.toml`` on the extracted cells, ``signoff sim`` at the three corners, 2026-12-23 00:50 to 00:53 UTC. The core was cut at the gate of its diode MP2.

Result: 2.46 to 3.23 dB of gain margin over typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_70C, against the 10 dB of row loop_gain_margin. The cut loop's return ratio is about -1.35 at DC, because the core's own positive loop latches once the diode is gone.

Why it falls short: MN2's current follows K I exp(-V_X / U_T) and MR carries G_R V_X, so the core's positive loop gain is T0 = (1 + a g) / (1 + a) with a = ln K. With K = 8 and g near 0.58 (MR's conductance follows the current through V_GR), T0 is near 0.72, and only 1/T0 of the diode's gain, about 3 dB, may be lost before the core latches.
