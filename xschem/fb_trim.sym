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
L 4 -100 260 100 260 {}
L 4 -100 -10 -100 260 {}
L 4 100 -10 100 260 {}
T {@symname} -60 265 0 0 0.3 0.3 {}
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
B 5 -122.5 67.5 -117.5 72.5 {name=itrim dir=in}
L 7 -120 70 -100 70 {}
T {itrim} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=iset dir=out}
L 7 -120 90 -100 90 {}
T {iset} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vcn dir=in}
L 7 -120 110 -100 110 {}
T {vcn} -95 104 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=trim0 dir=in}
L 7 -120 130 -100 130 {}
T {trim0} -95 124 0 0 0.15 0.15 {}
B 5 -122.5 147.5 -117.5 152.5 {name=trim1 dir=in}
L 7 -120 150 -100 150 {}
T {trim1} -95 144 0 0 0.15 0.15 {}
B 5 -122.5 167.5 -117.5 172.5 {name=trim2 dir=in}
L 7 -120 170 -100 170 {}
T {trim2} -95 164 0 0 0.15 0.15 {}
B 5 -122.5 187.5 -117.5 192.5 {name=trim3 dir=in}
L 7 -120 190 -100 190 {}
T {trim3} -95 184 0 0 0.15 0.15 {}
B 5 -122.5 207.5 -117.5 212.5 {name=trim4 dir=in}
L 7 -120 210 -100 210 {}
T {trim4} -95 204 0 0 0.15 0.15 {}
B 5 -122.5 227.5 -117.5 232.5 {name=trim5 dir=in}
L 7 -120 230 -100 230 {}
T {trim5} -95 224 0 0 0.15 0.15 {}
