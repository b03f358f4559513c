v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 180 100 180 {}
L 4 -100 -10 -100 180 {}
L 4 100 -10 100 180 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 7 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 7 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=en dir=in}
L 7 -120 50 -100 50 {}
T {en} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=en_ptat dir=in}
L 7 -120 70 -100 70 {}
T {en_ptat} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vgp dir=in}
L 7 -120 90 -100 90 {}
T {vgp} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vcn dir=in}
L 7 -120 110 -100 110 {}
T {vcn} -95 104 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=vcp dir=in}
L 7 -120 130 -100 130 {}
T {vcp} -95 124 0 0 0.15 0.15 {}
B 5 -122.5 147.5 -117.5 152.5 {name=iptat dir=out}
L 7 -120 150 -100 150 {}
T {iptat} -95 144 0 0 0.15 0.15 {}
