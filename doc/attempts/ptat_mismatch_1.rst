PTAT error over 30 dies, attempt 1: a minimum-area fold
=======================================================

The first sizing of fb_ptat, as a schematic in the extracted block. The pair and the sinks were sized for the PTAT voltage's offset (0.59 mV for the pair, about 0.6 mV for the sinks, 0.85 mV together on 93 mV), and the fold and output mirror for area and overhead only.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L in um)
   * - MA, MB (thick-oxide PMOS)
     - 2 and 16 units of 4/8
   * - NA, NB, ND (sinks)
     - 4, 1 and 2 units of 0.3/50
   * - MD, MO (thick-oxide NMOS)
     - 8 units and 1 unit of 1/2
   * - MQ, MQO
     - 1 unit and 20 units of 2.5/10

Run: ``signoff sim`` of the ptat_error bench's forerunner on a copy of the configuration with this netlist, 30 samples at typ_1p20V_27C, 2026-12-23 07:02 UTC.

Result: 0.40 to 20.0 C (sigma 5.2 C) against 1.5 C. The pair's PTAT voltage spread only 0.87 mV (sigma), as planned. The error followed iptat's own spread (78.5 to 163 nA): a die with iptat 50% high or low read 14 to 20 C wrong at the ends of the range.

Why it falls short: MO and MD run in weak inversion, so a threshold offset between them gives a gain exp(dV_T / n U_T), which moves with U_T. After a one-point calibration that leaves (T - T0) dV_T / (n U_T0), 3.5 times the error of the same offset on the pair's V_P (ln 32 = 3.5). MO at 2 um^2 of thick oxide (7 mV um) has about 5 mV of sigma.
