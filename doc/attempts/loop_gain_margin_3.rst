Gain margin of the core's loop, attempt 3: larger K, shorter MR, wider self-cascode
===================================================================================

Three changes to the drawn core of attempt 2, each tried alone in the core's schematic to lower the positive loop gain T0 = (1 + a g) / (1 + a), a = ln K. None was drawn.

.. list-table::
   :header-rows: 1

   * - Change
     - Aim
     - Loop gain
     - Gain margin
   * - MN2 at K = 16 (16 units of 5/16)
     - raise a from 2.08 to 2.77
     - 0.67
     - 3.45 dB
   * - MR at 0.5/60 in place of 0.5/88
     - move MR to a lower overdrive at the same current
     - 0.69
     - 3.2 dB
   * - MN3 and MN4 four times wider (2/71)
     - move the self-cascode toward weak inversion, lower g
     - none
     - none

Runs: the ``loop`` bench and the ``stability`` bench of ``signoff/fantail_bias.toml`` on the schematic (``signoff sim`` with ``--schematic``) at typ_1p20V_27C, 2026-12-23 01:48 to 01:49 UTC. With K = 16 the stability bench's transient stopped on a time step too small at 3.9 us, so that figure is the ``loop`` bench's. With MN3 and MN4 four times wider V_GR fell to 0.12 V and the core did not start, so no loop gain exists.

Result: the best of the three is 3.45 dB, against 10 dB. Even with g = 0, the loop gain of a core whose weakly inverted pair has K = 8 cannot fall below 1 / (1 + ln 8) = 0.325, which is 9.8 dB, and with g near 0.5 no K reaches 10 dB. The temperature cancellation is what makes V_GR follow the current, so the margin is out of reach for this technique.
