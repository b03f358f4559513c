* fantail_bias from a ramped supply, pins driven through 1 kOhm

.include spice/fantail_bias.spice

.param ramp=10u code=32 en_on=1 en_rise=1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* supply, and the load supply that follows it
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
eload load_supply 0 supply 0 1
rload load_supply vload 1

* enable and trim code, static pins that rise with the supply
* en follows the supply, or with en_on=0 stays low until en_rise
ven en_drive 0 dc {vdd*en_on} pwl(0 0 {ramp} {vdd*en_on} {en_rise} {vdd*en_on} {en_rise+1u} {vdd})
ren en_drive en 1k
vt0 t0_drive 0 dc {vdd*b0} pwl(0 0 {ramp} {vdd*b0})
vt1 t1_drive 0 dc {vdd*b1} pwl(0 0 {ramp} {vdd*b1})
vt2 t2_drive 0 dc {vdd*b2} pwl(0 0 {ramp} {vdd*b2})
vt3 t3_drive 0 dc {vdd*b3} pwl(0 0 {ramp} {vdd*b3})
vt4 t4_drive 0 dc {vdd*b4} pwl(0 0 {ramp} {vdd*b4})
vt5 t5_drive 0 dc {vdd*b5} pwl(0 0 {ramp} {vdd*b5})
rt0 t0_drive trim0 1k
rt1 t1_drive trim1 1k
rt2 t2_drive trim2 1k
rt3 t3_drive trim3 1k
rt4 t4_drive trim4 1k
rt5 t5_drive trim5 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5
+ pin_isnk_lna pin_isnk_mix pin_isnk_vco pin_isnk_bb pin_isrc_lna pin_isrc_mix pin_isrc_vco pin_isrc_bb
+ fantail_bias
