* loop: the core opened at its PMOS diode, the mirror gate forced from vdd
.include tb/core_loads.spice
vforce vdd vgp 0.3
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
dc vforce 0.1 0.7 0.002
* itrim (MP7, 2/21.74) carries 0.92 of the branch current; both sides of the
* comparison are read on it, so the ratio drops out
let forced = i(vm_itrim)
let returned = i(vm_itrim) + i(vforce)
wrdata loop.dat forced returned
.endc
.end
