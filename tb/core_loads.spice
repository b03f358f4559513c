* fb_core with its start-up and its real loads, the trim input and the cascode bias

* DC for the operating-point benches, a 10 us ramp for startup_core
.param ramp=10u
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ven en 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xcore vdd 0 vgp vgr vcpc itrim_core vcn fb_core
xstartup en vdd 0 vgp vcpc fb_startup
xcascode vdd 0 vcn vcp fb_cascode_bias
vm_itrim itrim_core itrim 0
xtrim vdd 0 vdd itrim iset vcn 0 0 0 0 0 vdd fb_trim
viset iset 0 {vdd-0.55}
