* ptat_error: iptat over temperature after a settled ramp, for the sampled row
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=10u code=32 ptat_on=1
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 300u
wrdata ptat_high.dat -i(vsupply) i(vm_iptat) i(vm_ptat) v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb)

* DC operating point at the corner, to be checked against the transient
let vcorner = v(supply)[length(v(supply)) - 1]
dc vsupply $&vcorner $&vcorner 0.1
wrdata ptat_dc.dat i(vm_iptat)

dc temp 0 70 1
wrdata ptat_temp.dat i(vm_iptat) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb)
.endc
.end
