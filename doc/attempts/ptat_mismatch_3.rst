PTAT error over 30 dies, attempt 3: two fold units and a smaller output mirror
==============================================================================

The design as drawn. MO is two units of MD's eight (thick-oxide 2/20) and MQ two units against MQO's twenty, so each ratio rests on more area. The output mirror's unit is 1.25/5, a quarter of attempt 2's, because the larger unit left iptat settling for up to 230 us after a ramp.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L in um)
   * - MA, MB (thick-oxide PMOS)
     - 2 and 16 units of 4/8
   * - NA, NB, ND (sinks)
     - 4, 1 and 2 units of 0.3/50
   * - MD, MO (thick-oxide NMOS)
     - 8 units and 2 units of 2/20
   * - MQ, MQO
     - 2 units and 20 units of 1.25/5

Runs: a trial with ``signoff sim`` on a copy of the configuration, with MO and MQ at two units but the output mirror still at 2.5/10, 30 samples at typ_1p20V_27C, 2026-12-23 07:14 UTC; ``signoff sim`` of the ptat_error bench on the drawn and extracted cells, 30 samples at typ_1p20V_27C, 2026-12-23 07:53 UTC; and the sampled row in ``signoff run signoff/fantail_bias.toml`` of 2026-12-23 09:41 UTC, after the cell's off-state parking and enable logic were finished (no device of the table changed).

Result: the trial read 0.18 to 2.75 C (sigma 0.65 C). The drawn cell read 0.21 to 3.65 C, with 10 of the 30 dies over 1.5 C, and 0.31 to 2.84 C (mean 1.27 C), with 9 over, in the whole run. The two drawn figures differ by more than the changes between the runs would explain, which shows how loosely 30 samples fix the worst die.

Why it falls short: doubling MO and MQ took about a third off the gain's offset, and the smaller output mirror unit (6.25 um^2, 0.88 mV of sigma each) gave most of it back. The output path holds about 1 mV of threshold offset in weak inversion, worth roughly 1.3 C of sigma at the ends of the range. Meeting 1.5 C needs that offset near 0.3 mV without adding gate charge on q or D_B, for example a fold and mirror run at several times the current in moderate inversion, which the 100 nA overhead limit does not leave room for at fast_1p32V_70C (98 nA today), or a conversion whose output current is the resistor current itself.
