* supply_dip: the supply falls to 0.3 V for 20 us at 200 us and recovers
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=10u code=32 dip_at=200u dip_v=0.3
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 450u
wrdata supply_dip.dat v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb) i(vm_startup)
.endc
.end
