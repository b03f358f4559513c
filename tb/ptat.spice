* ptat: iptat with en_ptat low, raised at 300 us and high from the ramp; then over temperature and supply
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=10u code=32 ptat_on=0 ptat_rise=300u
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* en_ptat raised at 300 us. A 0.2 us step stopped on a time step too small
* during the ramp at slow_1p08V_0C, so every run takes 0.1 us
tran 0.1u 600u
wrdata ptat_rise.dat -i(vsupply) i(vm_iptat) i(vm_ptat) v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb)

* en_ptat held low, to the same end
alter @vptat[pwl] = [ 0 0 1 0 ]
tran 0.1u 600u
wrdata ptat_low.dat -i(vsupply) i(vm_iptat) i(vm_ptat) v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb)

* en_ptat high from the start of the ramp
alter @vptat[pwl] = [ 0 1 1 1 ]
tran 0.1u 400u
wrdata ptat_high.dat -i(vsupply) i(vm_iptat) i(vm_ptat) v(vdd) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb)

* DC operating point at the corner, to be checked against the transient
alter @vptat[dc] = 1
let vcorner = v(supply)[length(v(supply)) - 1]
dc vsupply $&vcorner $&vcorner 0.1
wrdata ptat_dc.dat i(vm_iptat)

dc temp 0 70 1
wrdata ptat_temp.dat i(vm_iptat) i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb) i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb)

option temp=27
dc vsupply 1.08 1.32 0.01
wrdata ptat_line.dat v(vdd) i(vm_iptat)
.endc
.end
