* compliance: sinks swept from 0.35 to 1.0 V, then sources and iptat from 0 to 0.73 V, en_ptat high
.include tb/block_pins.spice
.param ramp=10u code=32 ptat_on=1
.options method=gear reltol=1e-4

vsink sink_level 0 0.6
vm_isnk_lna sink_level pin_isnk_lna 0
vm_isnk_mix sink_level pin_isnk_mix 0
vm_isnk_vco sink_level pin_isnk_vco 0
vm_isnk_bb sink_level pin_isnk_bb 0

vsource source_level 0 0.3
vm_isrc_lna pin_isrc_lna source_level 0
vm_isrc_mix pin_isrc_mix source_level 0
vm_isrc_vco pin_isrc_vco source_level 0
vm_isrc_bb pin_isrc_bb source_level 0
vm_iptat pin_iptat source_level 0

.control
set wr_singlescale
set wr_vecnames
dc vsink 0.35 1.0 0.01
wrdata sink.dat i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb)
dc vsource 0 0.73 0.01
wrdata source.dat i(vm_isrc_lna) i(vm_isrc_mix) i(vm_isrc_vco) i(vm_isrc_bb) i(vm_iptat)
.endc
.end
