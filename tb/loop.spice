* loop: the core opened at its PMOS diode, the mirror gate forced from vdd
.include tb/core_loads.spice
vforce vdd vgp 0.3
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
dc vforce 0.1 0.7 0.002
* itrim is a full copy of the mirror unit, so it carries the branch current
let forced = i(vm_itrim)
let returned = i(vm_itrim) + i(vforce)
wrdata loop.dat forced returned
.endc
.end
