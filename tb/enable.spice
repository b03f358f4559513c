* enable: the block held off by en with en_ptat high, then en raised at 300 us
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=10u code=63 en_on=0 en_rise=300u ptat_on=1
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 700u
wrdata enable.dat -i(vsupply) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb) i(vm_iptat)
.endc
.end
