* function: whole block from a 10 us supply ramp at mid-scale code
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=10u code=32
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 0.2u 300u
wrdata function.dat -i(vsupply) v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb) v(pin_isnk_lna) v(pin_isnk_mix) v(pin_isnk_vco) v(pin_isnk_bb) v(pin_isrc_lna) v(pin_isrc_mix) v(pin_isrc_vco) v(pin_isrc_bb)
let vx_mv = v(xdut.xcore.vx)[length(time)-1]*1000
let vgr_mv = v(xdut.vgr)[length(time)-1]*1000
echo "vx_mv = $&vx_mv"
echo "vgr_mv = $&vgr_mv"
.endc
.end
