* line: every output from 1.08 to 1.32 V at mid-scale code, loads following the supply
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=10u code=32
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
dc vsupply 1.08 1.32 0.01
wrdata line.dat v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb) v(xdut.vgr)
.endc
.end
