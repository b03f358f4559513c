PTAT error over 30 dies, attempt 2: a fold of larger units
==========================================================

The fold's units grew from 1/2 to 2/20 (40 um^2 each), the rest as in attempt 1.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L in um)
   * - MA, MB (thick-oxide PMOS)
     - 2 and 16 units of 4/8
   * - NA, NB, ND (sinks)
     - 4, 1 and 2 units of 0.3/50
   * - MD, MO (thick-oxide NMOS)
     - 8 units and 1 unit of 2/20
   * - MQ, MQO
     - 1 unit and 20 units of 2.5/10

Run: ``signoff sim`` on a copy of the configuration with this netlist, 30 samples at typ_1p20V_27C, 2026-12-23 07:05 UTC. A second trial with MD and MO at 0.5/80 (the same area, stronger inversion) lost one of its 30 samples to a time step too small and gave no figure.

Result: 0.34 to 3.62 C (sigma 0.91 C) against 1.5 C. The error still followed iptat's spread (98 to 115 nA), about 0.37 C for each percent of gain.

Why it falls short: MO is a single unit of 40 um^2 (1.1 mV of sigma) against MD's eight, and MQ a single unit against MQO's twenty, so the gain of the output path still carries about 1.5 mV of threshold offset in weak inversion. Halving it by area alone costs four times the area on D_B and q, which slows iptat's settling (the output mirror of 2.5/10 units already took 147 to 230 us after a ramp on the schematic).
