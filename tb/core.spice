* core: operating point and temperature drift of the reference current
.include tb/core_loads.spice
.options method=gear reltol=1e-4

.control
op
let ic_na = i(vm_itrim)*1e9
let vx_mv = v(xcore.vx)*1000
let vgr_mv = v(vgr)*1000
echo "ic_na = $&ic_na"
set ic_op = "$&ic_na"
echo "vx_mv = $&vx_mv"
echo "vgr_mv = $&vgr_mv"
dc temp 0 70 5
let ic = i(vm_itrim)
let ic_max = vecmax(ic)
let ic_min = vecmin(ic)
let ic_mean = mean(ic)
let tc = (ic_max - ic_min)/(ic_mean*70)*1e6
if ic_min > 0.5e-9*$ic_op
  echo "tc_ppm = $&tc"
else
  echo "core current falls below half its operating point: no tc"
end
.endc
.end
