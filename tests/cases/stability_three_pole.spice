* Three-pole loop: three equal inverting stages, DC loop gain 4
.subckt gm_stage d g s b gm=1m
gdrive d s g s {gm}
rgate g s 10k
.ends

.subckt loop vss
x1 a n vss vss gm_stage gm=317.480210u
rload1 a vss 10k
cload1 a vss 1n
x2 b a vss vss gm_stage gm=317.480210u
rload2 b vss 10k
cload2 b vss 1n
x3 n b vss vss gm_stage gm=317.480210u
rload3 n vss 10k
cload3 n vss 1n
.ends

xdut 0 loop
