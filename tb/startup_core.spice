* startup_core: the core current from a 10u supply ramp, start-up and real loads in place
.include tb/core_loads.spice
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
tran 0.2u 210u
wrdata startup_core.dat i(vm_itrim)
.endc
.end
