* trim_span: the trim mirror at codes 63 and 0 from an ideal 50 nA, then disabled at code 63
.param enable=1 code=63 iset_drop=0.55
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
ven en 0 {enable*vdd}
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}
vt4 trim4 0 {b4*vdd}
vt5 trim5 0 {b5*vdd}

* the core's itrim copy and the cascode bias input, both ideal
iitrim vdd itrim 50n
icas vdd vcn 25n
xcascode vdd 0 vcn vcp fb_cascode_bias

* the tree's PMOS master holds iset 0.55 V below vdd
viset iset 0 {vdd-iset_drop}
xtrim vdd 0 en itrim iset vcn trim0 trim1 trim2 trim3 trim4 trim5 fb_trim

.control
op
let high_na = -i(viset)*1e9
set high_na = "$&high_na"
let itrim_mv = v(itrim)*1000
let input_cascode_vds_mv = (v(xtrim.sin) - v(xtrim.din))*1000
let d_input_mv = v(xtrim.din)*1000
let d_base_mv = v(xtrim.dbase)*1000
let d_leg0_mv = v(xtrim.d0)*1000
let d_leg1_mv = v(xtrim.d1)*1000
let d_leg2_mv = v(xtrim.d2)*1000
let d_leg3_mv = v(xtrim.d3)*1000
let d_leg4_mv = v(xtrim.d4)*1000
let d_leg5_mv = v(xtrim.d5)*1000
echo "itrim_mv = $&itrim_mv"
echo "input_cascode_vds_mv = $&input_cascode_vds_mv"
echo "d_input_mv = $&d_input_mv"
echo "d_base_mv = $&d_base_mv"
echo "d_leg0_mv = $&d_leg0_mv"
echo "d_leg1_mv = $&d_leg1_mv"
echo "d_leg2_mv = $&d_leg2_mv"
echo "d_leg3_mv = $&d_leg3_mv"
echo "d_leg4_mv = $&d_leg4_mv"
echo "d_leg5_mv = $&d_leg5_mv"

alterparam code=0
reset
op
let low_na = -i(viset)*1e9
let span_pct = 100*($high_na - low_na)/($high_na + low_na)
* Code 0 carries the base alone, 80 nA, so a dead input shows as less than half that
if (low_na > 40) & ($high_na > low_na)
  echo "span_pct = $&span_pct"
else
  echo "trim mirror not live at code 0 ($&low_na nA): no span"
end

* iset near vdd is where the tree's master sits once the block is off
alterparam enable=0
alterparam code=63
alterparam iset_drop=0.05
reset
op
let off_na = abs(i(viset))*1e9
echo "off_na = $&off_na"
.endc
.end
