v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MSP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -830 320 -860 {lab=vdd}
C {lab_pin.sym} 320 -860 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 320 -770 320 -740 {lab=s}
C {lab_pin.sym} 320 -740 0 1 {name=l10 sig_type=std_logic lab=s}
N 280 -800 240 -800 {lab=vss}
C {lab_pin.sym} 240 -800 0 0 {name=l12 sig_type=std_logic lab=vss}
N 320 -800 360 -800 {lab=vdd}
C {lab_pin.sym} 360 -800 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {weak pull-up of S, a few nA, loses to MSS once V_GR is live} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -800 0 0 {name=MSS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -830 740 -860 {lab=s}
C {lab_pin.sym} 740 -860 0 1 {name=l18 sig_type=std_logic lab=s}
N 740 -770 740 -740 {lab=vss}
C {lab_pin.sym} 740 -740 0 1 {name=l20 sig_type=std_logic lab=vss}
N 700 -800 660 -800 {lab=vgr}
C {lab_pin.sym} 660 -800 0 0 {name=l22 sig_type=std_logic lab=vgr}
N 740 -800 780 -800 {lab=vss}
C {lab_pin.sym} 780 -800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sense on V_GR, pulls S to vss when the core runs} 660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -800 0 0 {name=MSI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -830 1160 -860 {lab=vgp}
C {lab_pin.sym} 1160 -860 0 1 {name=l28 sig_type=std_logic lab=vgp}
N 1160 -770 1160 -740 {lab=ni}
C {lab_pin.sym} 1160 -740 0 1 {name=l30 sig_type=std_logic lab=ni}
N 1120 -800 1080 -800 {lab=s}
C {lab_pin.sym} 1080 -800 0 0 {name=l32 sig_type=std_logic lab=s}
N 1160 -800 1200 -800 {lab=vss}
C {lab_pin.sym} 1200 -800 0 1 {name=l34 sig_type=std_logic lab=vss}
T {injector top, minimum size because short lv NMOS leak least at V_GS = 0} 1080 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -800 0 0 {name=MSI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -830 1580 -860 {lab=ni}
C {lab_pin.sym} 1580 -860 0 1 {name=l38 sig_type=std_logic lab=ni}
N 1580 -770 1580 -740 {lab=ne}
C {lab_pin.sym} 1580 -740 0 1 {name=l40 sig_type=std_logic lab=ne}
N 1540 -800 1500 -800 {lab=s}
C {lab_pin.sym} 1500 -800 0 0 {name=l42 sig_type=std_logic lab=s}
N 1580 -800 1620 -800 {lab=vss}
C {lab_pin.sym} 1620 -800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {injector bottom, the stack cuts the off current a further 3x} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -800 0 0 {name=MSC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -830 2000 -860 {lab=vcpc}
C {lab_pin.sym} 2000 -860 0 1 {name=l48 sig_type=std_logic lab=vcpc}
N 2000 -770 2000 -740 {lab=nc}
C {lab_pin.sym} 2000 -740 0 1 {name=l50 sig_type=std_logic lab=nc}
N 1960 -800 1920 -800 {lab=s}
C {lab_pin.sym} 1920 -800 0 0 {name=l52 sig_type=std_logic lab=s}
N 2000 -800 2040 -800 {lab=vss}
C {lab_pin.sym} 2040 -800 0 1 {name=l54 sig_type=std_logic lab=vss}
T {opens the core's starved cascodes at power-up} 1920 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=MSC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -830 2420 -860 {lab=nc}
C {lab_pin.sym} 2420 -860 0 1 {name=l58 sig_type=std_logic lab=nc}
N 2420 -770 2420 -740 {lab=ne}
C {lab_pin.sym} 2420 -740 0 1 {name=l60 sig_type=std_logic lab=ne}
N 2380 -800 2340 -800 {lab=s}
C {lab_pin.sym} 2340 -800 0 0 {name=l62 sig_type=std_logic lab=s}
N 2420 -800 2460 -800 {lab=vss}
C {lab_pin.sym} 2460 -800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {stacked like the injector for low off current} 2340 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=MSE l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -510 320 -540 {lab=ne}
C {lab_pin.sym} 320 -540 0 1 {name=l68 sig_type=std_logic lab=ne}
N 320 -450 320 -420 {lab=vss}
C {lab_pin.sym} 320 -420 0 1 {name=l70 sig_type=std_logic lab=vss}
N 280 -480 240 -480 {lab=en}
C {lab_pin.sym} 240 -480 0 0 {name=l72 sig_type=std_logic lab=en}
N 320 -480 360 -480 {lab=vss}
C {lab_pin.sym} 360 -480 0 1 {name=l74 sig_type=std_logic lab=vss}
T {en switch, no start-up current flows while en is low} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -480 0 0 {name=MDP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -510 740 -540 {lab=vdd}
C {lab_pin.sym} 740 -540 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 740 -450 740 -420 {lab=vgp}
C {lab_pin.sym} 740 -420 0 1 {name=l80 sig_type=std_logic lab=vgp}
N 700 -480 660 -480 {lab=en}
C {lab_pin.sym} 660 -480 0 0 {name=l82 sig_type=std_logic lab=en}
N 740 -480 780 -480 {lab=vdd}
C {lab_pin.sym} 780 -480 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {disable, en low ties vgp to vdd} 660 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 -480 0 0 {name=CK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 1140 -510 1140 -540 {lab=vdd}
C {lab_pin.sym} 1140 -540 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 1140 -450 1140 -420 {lab=s}
C {lab_pin.sym} 1140 -420 0 1 {name=l90 sig_type=std_logic lab=s}
T {kick, lifts S with a fast vdd ramp before MSP can} 1080 -400 0 0 0.2 0.2 {}
C {ipin.sym} -100 -800 0 0 {name=p0 lab=en}
C {iopin.sym} -100 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -720 0 0 {name=p2 lab=vss}
C {iopin.sym} -100 -680 0 0 {name=p3 lab=vgp}
C {iopin.sym} -100 -640 0 0 {name=p4 lab=vgr}
C {iopin.sym} -100 -600 0 0 {name=p5 lab=vcpc}
T {fb_startup: senses V_GR, pulls vgp and the core's cascode gate vcpc down while the core is dead, en low holds the core off} -100 -1030 0 0 0.3 0.3 {}
