* tree_step: the sinks after a 2% step of current into the tree's NMOS master node tn
.include tb/block_pins.spice
.include tb/loads.spice
.param ramp=10u code=32
.options method=gear reltol=1e-4

* 2.5 nA is 2% of the 125 nA that the PMOS copy feeds into tn
istep 0 xdut.xtree.tn pwl(0 0 300u 0 300.01u 2.5n)

.control
set wr_singlescale
set wr_vecnames
tran 0.05u 360u
wrdata tree_step.dat i(vm_isnk_lna) i(vm_isnk_mix) i(vm_isnk_vco) i(vm_isnk_bb)
.endc
.end
