* Next-stage loads on the eight outputs, each behind its own ammeter

.include tb/next_stage.spice

vm_isnk_lna load_isnk_lna pin_isnk_lna 0
vm_isnk_mix load_isnk_mix pin_isnk_mix 0
vm_isnk_vco load_isnk_vco pin_isnk_vco 0
vm_isnk_bb load_isnk_bb pin_isnk_bb 0
xl_isnk_lna vload load_isnk_lna 0 next_stage_sink
xl_isnk_mix vload load_isnk_mix 0 next_stage_sink
xl_isnk_vco vload load_isnk_vco 0 next_stage_sink
xl_isnk_bb vload load_isnk_bb 0 next_stage_sink

vm_isrc_lna pin_isrc_lna load_isrc_lna 0
vm_isrc_mix pin_isrc_mix load_isrc_mix 0
vm_isrc_vco pin_isrc_vco load_isrc_vco 0
vm_isrc_bb pin_isrc_bb load_isrc_bb 0
xl_isrc_lna vload load_isrc_lna 0 next_stage_source
xl_isrc_mix vload load_isrc_mix 0 next_stage_source
xl_isrc_vco vload load_isrc_vco 0 next_stage_source
xl_isrc_bb vload load_isrc_bb 0 next_stage_source

vm_iptat pin_iptat load_iptat 0
xl_iptat vload load_iptat 0 next_stage_source
