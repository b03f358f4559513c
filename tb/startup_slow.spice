* startup_slow: every output from a 1m supply ramp
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=1m code=32
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 0.2u 1.4m
wrdata startup.dat v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb) i(vm_startup)
.endc
.end
