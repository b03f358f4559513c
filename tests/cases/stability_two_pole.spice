* Two-pole loop: an inverting and a non-inverting stage
.subckt gm_stage d g s b gm=1m
gdrive d s g s {gm}
rgate g s 10k
.ends

.subckt loop vss
x1 m n vss vss gm_stage gm=2m
rload1 m vss 10k
cload1 m vss 10p
x2 n m vss vss gm_stage gm=-2m
rload2 n vss 10k
cload2 n vss 1n
.ends

xdut 0 loop
