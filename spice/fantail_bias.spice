* fantail-bias top level

.subckt fantail_bias vdd vss en en_ptat trim0 trim1 trim2 trim3 trim4 trim5
+ isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb iptat
xblock vdd vdd vdd vss en en_ptat trim0 trim1 trim2 trim3 trim4 trim5
+ isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb iptat
+ fantail_bias_split
.ends

* The same block with the start-up's and the PTAT output's supply pins brought
* out, so that a testbench can read their own currents
.subckt fantail_bias_split vdd vdd_startup vdd_ptat vss en en_ptat trim0 trim1 trim2 trim3 trim4 trim5
+ isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb iptat

xcore vdd vss vgp vgr vcpc itrim vcn fb_core
xstartup en vdd_startup vss vgp vcpc fb_startup
xcascode vdd vss vcn vcp fb_cascode_bias
xtrim vdd vss en itrim iset vcn trim0 trim1 trim2 trim3 trim4 trim5 fb_trim
xptat vdd_ptat vss en en_ptat vgp vcn vcp iptat fb_ptat
xtree vdd vss en iset vcp isnk_lna isnk_mix isnk_vco isnk_bb isrc_lna isrc_mix isrc_vco isrc_bb fb_tree

* Wire loads between blocks, estimated from the floorplan (about 0.1 fF/um)
xw_vgp vgp vss cparasitic c=10f
xw_vgr vgr vss cparasitic c=10f
xw_itrim itrim vss cparasitic c=20f
xw_vcpc vcpc vss cparasitic c=10f
xw_vcn vcn vss cparasitic c=40f
xw_vcp vcp vss cparasitic c=30f
xw_iset iset vss cparasitic c=30f
.ends
