* Next-stage cascode mirror inputs that load the outputs, on their own supply vload

* Sink load: PMOS low-voltage cascode input fed from vload. The pin sits one
* V_SG below vload. The cascode gate comes from a replica: a quarter copy of
* the input runs an NMOS mirror that pulls a weak PMOS diode down.
.subckt next_stage_sink vload pin vss
xma mid pin vload vload sg13_lv_pmos w=4u l=2u
xmb pin casc mid vload sg13_lv_pmos w=4u l=1u
xmo copy pin vload vload sg13_lv_pmos w=1u l=2u
xmn copy copy vss vss sg13_lv_nmos w=1u l=2u
xmm casc copy vss vss sg13_lv_nmos w=1u l=2u
xmd casc casc vload vload sg13_lv_pmos w=0.3u l=8u
.ends

* Source load: the same in NMOS, the pin one V_GS above vss
.subckt next_stage_source vload pin vss
xma mid pin vss vss sg13_lv_nmos w=2u l=2u
xmb pin casc mid vss sg13_lv_nmos w=2u l=1u
xmo copy pin vss vss sg13_lv_nmos w=0.5u l=2u
xmp copy copy vload vload sg13_lv_pmos w=2u l=2u
xmm casc copy vload vload sg13_lv_pmos w=2u l=2u
xmd casc casc vss vss sg13_lv_nmos w=0.3u l=8u
.ends
