* core_step: the core current's change for a 1 mV rise of MR's threshold, and of MN3/MN4's
.include tb/core_loads.spice
.options method=gear reltol=1e-4

.control
op
let ic = i(vm_itrim)
set ic_base = "$&ic"

alter n.xcore.xmr.nsg13_lv_nmos delvto=0.001
op
let step_pct = (i(vm_itrim)/$ic_base - 1)*100
echo "mr_step_pct = $&step_pct"

alter n.xcore.xmr.nsg13_lv_nmos delvto=0
alter n.xcore.xmn3.nsg13_lv_nmos delvto=0.001
alter n.xcore.xmn4.nsg13_lv_nmos delvto=0.001
op
let step_pct = (i(vm_itrim)/$ic_base - 1)*100
echo "mn34_step_pct = $&step_pct"
.endc
.end
