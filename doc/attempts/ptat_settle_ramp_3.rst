iptat settling after a ramp, attempt 3: two fold units and the core copy on vdd
===============================================================================

MO two units of MD's eight and MQ two units against MQO's twenty, so that twice the fold current pulls q down, and MPD on vdd behind a thick-oxide switch (on vddp the header's drop fed the output current back into I_B). The deck steps at 0.1 us, because a 0.2 us step stopped on a time step too small during the ramp at slow_1p08V_0C.

Run: ``signoff sim`` of the ptat bench on the drawn and extracted fb_ptat, 2026-12-23 07:35 UTC (typical and fast, 0.2 us step) and 07:50 UTC (slow, 0.1 us step).

Result: 80, 110 and 59 us after the ramp at typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_70C, and 44, 55 and 36 us after en_ptat rises, against 100 us.

Why it falls short at slow: the pair's gate still slews down from where the ramp leaves it, at I_A over G's 1.6 pF. More I_A or less gate area on G would help, but the overhead at fast_1p32V_70C stands at 98 nA of its 100 nA, and the pair's area sets its offset. A kick that pulls G and q down until D_B rises, released by D_B itself, is the next step.
