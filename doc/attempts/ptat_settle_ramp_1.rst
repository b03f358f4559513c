iptat settling after a ramp, attempt 1: the output mirror of 2.5/10 units
=========================================================================

fb_ptat as first drawn in the schematic: MO one unit of MD's eight (thick-oxide 2/20), MQ one unit and MQO twenty units of 2.5/10 (525 um^2 of gate on q), MPD on the switched rail vddp.

Run: ``signoff sim`` of the ptat bench at the three corners on the schematic of fb_ptat in the extracted block, 2026-12-23 07:14 UTC.

Result: iptat within 0.1% 181, 230 and 140 us after the ramp at typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_70C, and 147, 185 and 109 us after en_ptat rises, against 100 us.

Why it falls short: after the ramp q sits near vdd and only MO's 4 to 5 nA pulls it down over the output mirror's gates (time constant about 12 us in the small signal, and a long slew before that).
