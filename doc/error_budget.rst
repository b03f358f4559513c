Error budget
============

The trim search sets the mean of the eight outputs to 250 nA at 27 C and 1.2 V. What is left after trim is the drift away from that point, the quantization of the code and the fixed errors between branches. The specification holds this systematic error to 5% and budgets branch mismatch apart, as a 3-sigma figure.

Systematic error after trim
---------------------------

The figures in the last column come from ``signoff run signoff/fantail_bias.toml`` on the schematic netlists at typ_1p20V_27C (benches ``temperature``, ``line``, ``trim`` and ``function``).

.. list-table::
   :header-rows: 1

   * - Contributor
     - At the row limits
     - Design target
     - This circuit at typical
   * - Temperature span (box TC times 70 C)
     - 2.8% (400 ppm/C)
     - 1.4% (200 ppm/C)
     - 0.75% (107 ppm/C)
   * - Line error (line figure times 0.24 V)
     - 0.96% (4 %/V)
     - 0.48% (2 %/V)
     - 0.74% (3.10 %/V)
   * - Trim quantization (half the largest step, 1/(2 x 56))
     - 0.89%
     - 0.89%
     - 0.89% (the chosen code 32 leaves the mean 0.39% high)
   * - Branch systematics (sinks against sources, load voltage, cascodes)
     - 0.5%
     - 0.3%
     - 0.09% (sinks 250.86 nA, sources 251.09 nA)
   * - Sum
     - 5.15%
     - 3.07%
     - 2.47%

The linear sum is an upper bound, since the temperature and line errors need not peak at the same corner of the box. The trim bench measures the whole box directly: 0.85% at typical, 1.23% at slow_1p08V_0C and 3.69% at fast_1p32V_70C. The fast corner is high because the outputs drift 692 ppm/C there (see the pending list).

Branch mismatch
---------------

Trim removes everything common to the eight outputs, so the mismatch row sees the output devices themselves and the NMOS master and PMOS copy that only the sinks share. With gm/I of 23.8 (n) and 21.1 (p) at the operating point and the kit's 3.9 and 2.2 mV um, the estimate is:

.. list-table::
   :header-rows: 1

   * - Devices
     - W x L
     - Sigma of the current
   * - Sink output
     - 308 um^2
     - 0.53%
   * - Source output
     - 160 um^2
     - 0.37%
   * - NMOS master and PMOS copy, shared by the sinks
     - 154 and 80 um^2
     - 0.91% together
   * - Spread of the eight outputs, E[s^2] = 1/2 (sigma_sink^2 + sigma_source^2) + (2/7) sigma_shared^2
     -
     - 0.67%

The ``mismatch`` bench (30 seeded samples at typ_1p20V_27C) gives a mean spread of 0.58%, against the 1.5% row and the 0.75% target. The datasheet's total accuracy will be the systematic error plus 3 sigma, 2.47% + 1.75% at typical on today's figures.

The mismatch that trim must absorb
----------------------------------

Mismatch in the core and the trim input moves all eight outputs together. Trim removes it, but only within its window. The same 30 samples put the mean output at a sigma of 23 nA, 9% of the mean, so the 3-sigma common error is about 27%. The trim reaches a core between 0.74 and 1.56 times its typical current, and the process corners already use part of that (the core's itrim copy is 69.7 to 73.0 nA over the three corners, against 70.4 nA at typical). A die 3 sigma low at a slow corner therefore cannot be trimmed back to 250 nA. The core's matched pairs (MN1 against MN2, MR against MN3/MN4, and the PMOS mirror) have to grow before the layout is drawn, and this case stays in the pending list until they do.
