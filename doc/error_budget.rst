Error budget
============

The trim search sets the mean of the eight outputs to 250 nA at 27 C and 1.2 V. What is left after trim is the drift away from that point, the quantization of the code and the fixed errors between branches. The specification holds this systematic error to 5% and budgets branch mismatch apart, as a 3-sigma figure.

Systematic error after trim
---------------------------

The last column comes from the ``signoff run signoff/fantail_bias.toml`` of 2026-12-23 03:22 UTC on the extracted cells (benches ``temperature``, ``line``, ``trim`` and ``function``), worst over typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_70C.

.. list-table::
   :header-rows: 1

   * - Contributor
     - At the row limits
     - Design target
     - This circuit, worst corner
   * - Temperature span (box TC times 70 C)
     - 2.8% (400 ppm/C)
     - 1.4% (200 ppm/C)
     - 1.38% (197 ppm/C at fast, 91 ppm/C at typical)
   * - Line error (line figure times 0.24 V)
     - 0.96% (4 %/V)
     - 0.48% (2 %/V)
     - 0.80% (3.32 %/V at slow, 2.95 %/V at typical), over the 2 %/V target
   * - Trim quantization (half the largest step, 1/(2 x 56))
     - 0.89%
     - 0.89%
     - 0.89% (codes 31 and 32 chosen over the corners)
   * - Branch systematics (sinks against sources, load voltage, cascodes)
     - 0.5%
     - 0.3%
     - 0.1% to 0.9% common to all outputs from the tree's plain PMOS master diode, which trim removes
   * - Sum
     - 5.15%
     - 3.07%
     - 3.2% to 4.0%

The linear sum is an upper bound, since the temperature and line errors need not peak at the same corner of the box. The trim bench measures the whole box directly: 1.04% at typical and 1.50% at fast_1p32V_70C, the worst corner.

The core alone, drawn and extracted (``signoff run signoff/fb_core.toml`` of 2026-12-23 01:54 UTC), drifts 96 to 226 ppm/C over the three corners, with the most at fast, where its curve is bowed. The outputs stay at or under the 200 ppm/C design target at every corner, because the trim mirror and the tree tilt the curve a little. Its operating point, device by device, is printed by ``make op`` (bench ``op`` on the schematic).

Branch mismatch
---------------

Trim removes everything common to the eight outputs, so the mismatch row sees the output devices themselves and the devices that only the sinks share. The ``mismatch`` bench (30 seeded samples at typ_1p20V_27C, extracted cells) gives a mean spread of 0.84%, against the 1.5% row and the 0.75% target. The sinks are now 154 um^2 (two 7/11 fingers) so that their gate line settles fast, which raised the spread from the first circuit's 0.58%. The datasheet's total accuracy is the systematic error plus 3 sigma, 1.04% + 2.51% at typical on these figures.

The mismatch that trim must absorb
----------------------------------

Mismatch in the core and the trim input moves all eight outputs together. Over the same 30 samples the mean output has a sigma of 3.63% of its mean (row common_sigma, 3%, not met). The estimate behind it:

.. list-table::
   :header-rows: 1

   * - Devices
     - Sigma of I_C or of the outputs
   * - MN1/MN2 offset, 0.46 mV over V_X of 63 mV, I_C proportional to V_X^2
     - 1.5% (1.6% at slow, where V_X is 57 mV)
   * - MR (0.5/86) and MN3/MN4 (0.5/142), about 0.75% of I_C per mV (``core_step``)
     - 0.5%
   * - PMOS mirror pairs MP1:MP2, MP3:MP2 and MP7:MP2 at gm/I near 14
     - 1.0% together
   * - Trim input against base and legs, tree masters
     - about 1%

The trim window holds three of these sigmas at every corner: the chosen code leaves room for a die 57% high and 24% low (rows trim_room_high and trim_room_low, at least 9%). The MN1/MN2 offset also moves each die's drift by about 49 ppm/C per sigma, which is why one of the 30 samples exceeds 400 ppm/C (row tc_mismatch). Building MN1 and MN2 from 5/16 units two in series and two in parallel would quarter that term (see the pending list).
