* fantail_bias from a ramped supply, pins driven through 1 kOhm

.include spice/fantail_bias.spice

* A 1 TOhm shunt from every node to ground (about 1 pA) keeps the start-up's
* nodes from floating while they are off. Without it the 10 us ramp at
* typical, 70 C and 1.08 V stopped on a time step too small at 4.6 us.
.options rshunt=1e12

.param ramp=10u code=32 en_on=1 en_rise=1 ptat_on=0 ptat_rise=1

* supply, and the load supply that follows it. The dip at dip_at (1 s,
* after every run, unless a bench moves it) falls to dip_v in 10 us, stays
* 20 us and recovers in 10 us.
.param dip_at=1 dip_v=0
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd} {dip_at} {vdd} {dip_at+10u} {dip_v} {dip_at+30u} {dip_v} {dip_at+40u} {vdd})
rsupply supply vdd 1
eload load_supply 0 supply 0 1
rload load_supply vload 1

* en and the six trim pins are CMOS levels of the supply, so they rise with
* it. en follows the supply, or with en_on=0 stays low until en_rise and then
* rises in 1 us; its edge comes from a PWL source so that the transient has
* breakpoints there. The code is the DC value of vcode, so that a dc sweep of
* vcode steps through the codes.
vcode code 0 dc {code}
ven en_level 0 dc {en_on} pwl(0 {en_on} {en_rise} {en_on} {en_rise+1u} 1)
ben en_drive 0 v = v(supply) * v(en_level)
ren en_drive en 1k

* en_ptat from its own level, independent of en: low by default, so that own
* power is taken with the PTAT output off; ptat_on=1 holds it high from the
* start, and ptat_on=0 with ptat_rise raises it at that time in 1 us
vptat ptat_level 0 dc {ptat_on} pwl(0 {ptat_on} {ptat_rise} {ptat_on} {ptat_rise+1u} 1)
bptat ptat_drive 0 v = v(supply) * v(ptat_level)
rptat ptat_drive en_ptat 1k
bt0 t0_drive 0 v = v(supply) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1_drive 0 v = v(supply) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2_drive 0 v = v(supply) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3_drive 0 v = v(supply) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4_drive 0 v = v(supply) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5_drive 0 v = v(supply) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rt0 t0_drive trim0 1k
rt1 t1_drive trim1 1k
rt2 t2_drive trim2 1k
rt3 t3_drive trim3 1k
rt4 t4_drive trim4 1k
rt5 t5_drive trim5 1k

* the start-up's and the PTAT output's supplies on their own ammeters
vm_startup vdd vdd_startup 0
vm_ptat vdd vdd_ptat 0
xdut vdd vdd_startup vdd_ptat 0 en en_ptat trim0 trim1 trim2 trim3 trim4 trim5
+ pin_isnk_lna pin_isnk_mix pin_isnk_vco pin_isnk_bb pin_isrc_lna pin_isrc_mix pin_isrc_vco pin_isrc_bb pin_iptat
+ fantail_bias_split
