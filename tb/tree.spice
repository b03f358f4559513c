* tree: drawn output stage, sinks swept from 0.35 to 1.0 V, sources from 0 to vdd - 0.35 V, then disabled
.options method=gear reltol=1e-4

* the cascode bias and the tree, fed as the core and the trim mirror feed them
vsupply vdd 0 {vdd}
ven en 0 {vdd}
icas vdd vcn 25n
iset iset 0 125n
xcascode vdd 0 vcn vcp fb_cascode_bias
xtree vdd 0 en iset vcp pin_isnk_lna pin_isnk_mix pin_isnk_vco pin_isnk_bb
+ pin_isrc_lna pin_isrc_mix pin_isrc_vco pin_isrc_bb fb_tree

* Each sweep runs 0 to 1 over its compliance range, so point 50 is mid-range
vsink_sweep sink_sweep 0 0.5
bsink sink_level 0 v=0.35+0.65*v(sink_sweep)
vsource_sweep source_sweep 0 0.5
esource source_level 0 source_sweep 0 {vdd-0.35}

vm_isnk_lna sink_level pin_isnk_lna 0
vm_isnk_mix sink_level pin_isnk_mix 0
vm_isnk_vco sink_level pin_isnk_vco 0
vm_isnk_bb sink_level pin_isnk_bb 0
vm_isrc_lna pin_isrc_lna source_level 0
vm_isrc_mix pin_isrc_mix source_level 0
vm_isrc_vco pin_isrc_vco source_level 0
vm_isrc_bb pin_isrc_bb source_level 0

.control
set sinks = ( isnk_lna isnk_mix isnk_vco isnk_bb )
set sources = ( isrc_lna isrc_mix isrc_vco isrc_bb )
let change = 0
let live = 1

* sinks, sources held at mid-range
dc vsink_sweep 0 1 0.01
foreach out $sinks
  let current = i(vm_$out)
  let mid = current[50]
  let span = (vecmax(current) - vecmin(current))/mid*100
  let $out = mid*1e9
  if mid < 125n
    let live = 0
  end
  if span > change
    let change = span
  end
end
echo "isnk_lna_na = $&isnk_lna"
echo "isnk_mix_na = $&isnk_mix"
echo "isnk_vco_na = $&isnk_vco"
echo "isnk_bb_na = $&isnk_bb"

* sources, sinks held at mid-range
dc vsource_sweep 0 1 0.01
foreach out $sources
  let current = i(vm_$out)
  let mid = current[50]
  let span = (vecmax(current) - vecmin(current))/mid*100
  let $out = mid*1e9
  if mid < 125n
    let live = 0
  end
  if span > change
    let change = span
  end
end
echo "isrc_lna_na = $&isrc_lna"
echo "isrc_mix_na = $&isrc_mix"
echo "isrc_vco_na = $&isrc_vco"
echo "isrc_bb_na = $&isrc_bb"

* A dead output would make every change small, so it prints no figure
if live > 0
  echo "change_pct = $&change"
else
  echo "an output carries less than half its current at mid-range: no change_pct"
end

* disabled, every output at mid-range
alter ven dc=0
op
let off = 0
foreach out $sinks $sources
  let current = abs(i(vm_$out))
  if current > off
    let off = current
  end
end
let off_na = off*1e9
echo "off_na = $&off_na"
.endc
.end
