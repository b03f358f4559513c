* One-pole loop: a transconductor on its own output, T = gm / (G + sC)
.subckt gm_stage d g s b gm=1m
gdrive d s g s {gm}
rgate g s 10k
.ends

.subckt loop vss
x1 n n vss vss gm_stage gm=1m
rload n vss 10k
cload n vss 1n
.ends

xdut 0 loop
