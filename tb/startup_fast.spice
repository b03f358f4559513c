* startup_fast: every output from a 10u supply ramp
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=10u code=32
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 0.2u 410u
wrdata startup.dat v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb) i(vm_startup)
.endc
.end
