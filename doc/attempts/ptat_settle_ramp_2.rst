iptat settling after a ramp, attempt 2: output mirror units of 1.25/5
====================================================================

The output mirror's unit cut from 2.5/10 to 1.25/5 (a quarter of the gate on q), and the enable NAND and header moved to thick oxide, otherwise as in attempt 1.

Run: ``signoff sim`` of the ptat bench on the drawn and extracted fb_ptat, 2026-12-23 07:35 UTC.

Result: 91, 124 and 65 us after the ramp at typ_1p20V_27C, slow_1p08V_0C and fast_1p32V_70C, and 54, 71 and 45 us after en_ptat rises, against 100 us.

Why it falls short at slow: a transient of the nodes at slow_1p08V_0C showed the pair's gate G coupled up to about 1.0 V by the ramp, then discharged by NA's 13 nA over 1.6 pF until about 60 us, D_B rising only then, and q still slewing from 1.04 to 0.73 V until about 100 us.
