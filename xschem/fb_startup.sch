v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fb_startup} -300 -230 0 0 0.6 0.6 {}
T {Injects into vgp and vcpc until a copy of the core current has charged cs. After that no static current flows. en low holds the core off and empties cs.} -300 -160 0 0 0.3 0.3 {}
T {I_C/2; once cs reaches
vdd it has no V_DS
and carries nothing} 50 120 0 0 0.2 0.2 {}
T {12x12 um, about 0.22 pF} -220 500 0 0 0.2 0.2 {}
T {short lv NMOS leak
least at V_GS = 0} 60 480 0 0 0.2 0.2 {}
T {S = not (cs or enb),
so S is low while en is low} 230 60 0 0 0.2 0.2 {}
T {enb} 530 200 0 0 0.2 0.2 {}
T {minimum size, stacked,
so they leak little
into vgp once S is low} 830 440 0 0 0.2 0.2 {}
T {long, limits the injection
to a few hundred nA; its gate
is at vdd only while injecting} 1000 800 0 0 0.2 0.2 {}
T {en low ties vgp to vdd} 830 60 0 0 0.2 0.2 {}
N -340 0 1460 0 {lab=vdd}
N -340 1000 1460 1000 {lab=vss}
N 0 0 0 70 {lab=vdd}
N 0 130 0 270 {lab=cs}
N 0 330 0 390 {lab=nr}
N 0 450 0 1000 {lab=vss}
N -40 300 -80 300 {lab=enb}
N -80 300 -80 420 {lab=enb}
N -80 420 -40 420 {lab=enb}
N -240 200 0 200 {lab=cs}
N -240 200 -240 270 {lab=cs}
N -240 330 -240 1000 {lab=vss}
N 200 0 200 70 {lab=vdd}
N 200 130 200 210 {lab=sp}
N 200 270 200 380 {lab=s}
N 200 380 320 380 {lab=s}
N 200 440 200 1000 {lab=vss}
N 320 440 320 480 {lab=vss}
N 200 480 320 480 {lab=vss}
N 160 100 120 100 {lab=cs}
N 120 100 120 410 {lab=cs}
N 120 410 160 410 {lab=cs}
N 0 200 120 200 {lab=cs}
N 500 0 500 70 {lab=vdd}
N 500 130 500 270 {lab=enb}
N 500 330 500 1000 {lab=vss}
N 460 100 420 100 {lab=en}
N 420 100 420 300 {lab=en}
N 420 300 460 300 {lab=en}
N 340 -60 420 -60 {lab=en}
N 420 -60 420 100 {lab=en}
N 780 0 780 70 {lab=vdd}
N 780 130 780 370 {lab=vgp}
N 780 200 880 200 {lab=vgp}
N 780 430 780 530 {lab=ni}
N 1180 430 1180 530 {lab=nc}
N 820 400 980 400 {lab=s}
N 820 560 980 560 {lab=s}
N 980 400 980 560 {lab=s}
N 980 400 1140 400 {lab=s}
N 980 560 1140 560 {lab=s}
N 980 260 980 400 {lab=s}
N 1180 200 1180 370 {lab=vcpc}
N 1180 200 1280 200 {lab=vcpc}
N 780 590 780 660 {lab=ne}
N 780 660 1180 660 {lab=ne}
N 1180 590 1180 660 {lab=ne}
N 980 660 980 730 {lab=ne}
N 980 790 980 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 100 0 0 {name=MCP l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 100 0 0 {name=l2 sig_type=std_logic lab=vgp}
C {lab_wire.sym} 0 240 0 1 {name=l3 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=MRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 420 0 0 {name=MRS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 0 360 0 1 {name=l4 sig_type=std_logic lab=nr}
C {lab_pin.sym} -80 360 0 0 {name=l7 sig_type=std_logic lab=enb}
C {sg13g2_pr/cap_cmim.sym} -240 300 0 0 {name=CS model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 100 0 0 {name=MNA1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 240 0 0 {name=MNA2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 200 170 0 1 {name=l10 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 410 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 410 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 240 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 410 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 200 330 0 1 {name=l15 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=MEP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 1 {name=l18 sig_type=std_logic lab=enb}
C {ipin.sym} 340 -60 0 0 {name=p6 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=MDP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 100 0 0 {name=l20 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 1 {name=MSI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 1 {name=MSI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 560 0 0 {name=MSC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 780 480 0 0 {name=l21 sig_type=std_logic lab=ni}
C {lab_wire.sym} 1180 480 0 1 {name=l22 sig_type=std_logic lab=nc}
C {lab_pin.sym} 980 260 0 0 {name=l27 sig_type=std_logic lab=s}
C {lab_wire.sym} 980 700 0 1 {name=l28 sig_type=std_logic lab=ne}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 760 0 0 {name=MSL l=120u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 760 0 0 {name=l30 sig_type=std_logic lab=s}
C {iopin.sym} -340 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -340 1000 0 1 {name=p2 lab=vss}
C {iopin.sym} 880 200 0 0 {name=p7 lab=vgp}
C {iopin.sym} 1280 200 0 0 {name=p9 lab=vcpc}
C {lab_pin.sym} 0 100 0 1 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 300 0 1 {name=l502 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 420 0 1 {name=l503 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 100 0 1 {name=l504 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 240 0 1 {name=l505 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 410 0 1 {name=l506 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 410 0 1 {name=l507 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 100 0 1 {name=l508 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 300 0 1 {name=l509 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 1 {name=l510 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l511 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 560 0 0 {name=l512 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 1 {name=l513 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 560 0 1 {name=l514 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 760 0 1 {name=l515 sig_type=std_logic lab=vss}
