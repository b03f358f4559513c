Gain margin of the core's loop, attempt 2: the vgr branch at twice the core current
===================================================================================

The drawn core of today. The vgr branch runs at 2 I_C so that the self-cascode keeps its overdrive with half the gate area, which shortened the core's slow settling mode and moved the drift toward 200 ppm/C.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L in um)
   * - MN1, MN2
     - 5/16, and 8 units of 5/16 (K = 8)
   * - MR
     - 0.5/88
   * - MN3, MN4
     - 0.5/71 each
   * - MP1, MP2
     - 2/20, drawn as two 1/20 halves
   * - MP3, MC3 (vgr branch)
     - four 1/20 halves, 4/1
   * - MNC1, MNC2
     - 0.3/6, 16/1

Runs: the ``stability`` bench on the extracted cells, ``signoff sim`` at the three corners, 2026-12-23 01:45 to 01:47 UTC, and ``signoff run signoff/fantail_bias.toml`` of 2026-12-23 03:22 UTC.

Result: 2.74, 2.67 and 3.24 dB at typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_70C in the first runs, and 2.74 dB at typical and 2.67 dB at slow_1p08V_0C in the whole run, against 10 dB. The phase margin at the same cut is 51 to 56 degrees, which meets row loop_phase_margin. The trim input's loop has 26 to 31 dB and the tree's master loop 36 to 39 dB.

Why it falls short: doubling the vgr branch changes V_GR's share of the current but not the loop gain's form. V_GR still follows I_C through the self-cascode, so g stays near 0.55, and the ``loop`` bench reads the core's positive loop gain as 0.71 at typical.
