* Two cells for the gate cut
.subckt fb_tree vdd vss tn
X0 vgnm tn vdd vss sg13_lv_nmos w=0.3u l=40u
X1 nm vcas tn vss sg13_lv_nmos w=8u l=4u
X2 vss vgnm nm vss sg13_lv_nmos w=7u l=11u
.ends fb_tree

.subckt fb_core vdd vss vgp
X0 vdd vgp p2 vdd sg13_lv_pmos w=1u l=20u
X1 p2 vcpc vgp vdd sg13_lv_pmos w=2u l=1u
X2 vdd vgp p2 vdd sg13_lv_pmos w=1u l=20u
X3 vdd vgp p1 vdd sg13_lv_pmos w=1u l=20u
X4 p1 vgp vdd vss sg13_lv_pmos w=1u l=20u
XMDUP vdd vgp
+ p3 vdd sg13_lv_pmos w=1u l=20u
.ends fb_core
