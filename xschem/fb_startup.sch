v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak pull-up of S, a few nA,
loses to MSS once V_GR is live} 110 78 0 0 0.2 0.2 {}
T {senses V_GR, pulls S low
when the core runs} 110 458 0 0 0.2 0.2 {}
T {minimum size, a short lv NMOS
leaks least at V_GS = 0} 370 378 0 1 0.2 0.2 {}
T {the stack cuts the off
current a further 3x} 370 538 0 1 0.2 0.2 {}
T {opens the core's starved
cascodes at power-up} 990 378 0 0 0.2 0.2 {}
T {stacked like MSI2} 990 538 0 0 0.2 0.2 {}
T {no start-up current
while en is low} 790 738 0 0 0.2 0.2 {}
T {en low ties vgp to vdd} 590 78 0 0 0.2 0.2 {}
T {5x5 um kick, lifts S on a
fast vdd ramp before MSP can} -270 210 0 1 0.2 0.2 {}
T {fb_startup} -340 -230 0 0 0.6 0.6 {}
T {Senses the core on V_GR and pulls vgp and vcpc down while the core is dead. en low holds the core off.} -340 -160 0 0 0.3 0.3 {}
N -340 0 -240 0 {lab=vdd}
N -240 0 0 0 {lab=vdd}
N 0 0 480 0 {lab=vdd}
N -340 880 0 880 {lab=vss}
N 0 880 680 880 {lab=vss}
N -240 0 -240 110 {lab=vdd}
N -240 170 -240 260 {lab=s}
N -240 260 0 260 {lab=s}
N 0 0 0 70 {lab=vdd}
N 0 130 0 260 {lab=s}
N 0 260 0 450 {lab=s}
N 0 510 0 880 {lab=vss}
N -90 100 -40 100 {lab=vss}
N -140 480 -40 480 {lab=vgr}
N 0 260 680 260 {lab=s}
N 680 260 680 400 {lab=s}
N 680 400 680 560 {lab=s}
N 520 400 680 400 {lab=s}
N 680 400 840 400 {lab=s}
N 520 560 680 560 {lab=s}
N 680 560 840 560 {lab=s}
N 480 0 480 70 {lab=vdd}
N 380 100 440 100 {lab=en}
N 480 130 480 200 {lab=vgp}
N 480 200 480 370 {lab=vgp}
N 480 200 580 200 {lab=vgp}
N 480 430 480 530 {lab=ni}
N 880 200 880 370 {lab=vcpc}
N 880 200 980 200 {lab=vcpc}
N 880 430 880 530 {lab=nc}
N 480 590 480 660 {lab=ne}
N 480 660 680 660 {lab=ne}
N 680 660 880 660 {lab=ne}
N 880 590 880 660 {lab=ne}
N 680 660 680 730 {lab=ne}
N 580 760 640 760 {lab=en}
N 680 790 680 880 {lab=vss}
N 0 100 50 100 {lab=vdd}
N 480 100 530 100 {lab=vdd}
N 0 480 50 480 {lab=vss}
N 430 400 480 400 {lab=vss}
N 430 560 480 560 {lab=vss}
N 880 400 930 400 {lab=vss}
N 880 560 930 560 {lab=vss}
N 680 760 730 760 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 100 0 0 {name=MSP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 480 0 0 {name=MSS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 1 {name=MSI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 1 {name=MSI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 400 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 560 0 0 {name=MSC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 760 0 0 {name=MSE l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MDP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -240 140 0 0 {name=CK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {ipin.sym} 380 100 0 0 {name=p6 lab=en}
C {iopin.sym} -340 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -340 880 0 1 {name=p2 lab=vss}
C {iopin.sym} 580 200 0 0 {name=p7 lab=vgp}
C {iopin.sym} -140 480 0 1 {name=p4 lab=vgr}
C {iopin.sym} 980 200 0 0 {name=p9 lab=vcpc}
C {lab_pin.sym} -90 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 200 0 1 {name=l5 sig_type=std_logic lab=s}
C {lab_wire.sym} 480 480 0 0 {name=l8 sig_type=std_logic lab=ni}
C {lab_wire.sym} 880 480 0 1 {name=l10 sig_type=std_logic lab=nc}
C {lab_wire.sym} 680 700 0 1 {name=l11 sig_type=std_logic lab=ne}
C {lab_pin.sym} 580 760 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 50 100 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 50 480 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 400 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 560 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 400 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 930 560 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 760 0 1 {name=l20 sig_type=std_logic lab=vss}
