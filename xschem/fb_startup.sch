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
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -800 0 0 {name=MSI l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -830 1160 -860 {lab=vgp}
C {lab_pin.sym} 1160 -860 0 1 {name=l28 sig_type=std_logic lab=vgp}
N 1160 -770 1160 -740 {lab=ne}
C {lab_pin.sym} 1160 -740 0 1 {name=l30 sig_type=std_logic lab=ne}
N 1120 -800 1080 -800 {lab=s}
C {lab_pin.sym} 1080 -800 0 0 {name=l32 sig_type=std_logic lab=s}
N 1160 -800 1200 -800 {lab=vss}
C {lab_pin.sym} 1200 -800 0 1 {name=l34 sig_type=std_logic lab=vss}
T {injector, pulls vgp down while S is high} 1080 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -800 0 0 {name=MSE l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -830 1580 -860 {lab=ne}
C {lab_pin.sym} 1580 -860 0 1 {name=l38 sig_type=std_logic lab=ne}
N 1580 -770 1580 -740 {lab=vss}
C {lab_pin.sym} 1580 -740 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1540 -800 1500 -800 {lab=en}
C {lab_pin.sym} 1500 -800 0 0 {name=l42 sig_type=std_logic lab=en}
N 1580 -800 1620 -800 {lab=vss}
C {lab_pin.sym} 1620 -800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {en switch in series with the injector} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -800 0 0 {name=MDP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -830 2000 -860 {lab=vdd}
C {lab_pin.sym} 2000 -860 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 2000 -770 2000 -740 {lab=vgp}
C {lab_pin.sym} 2000 -740 0 1 {name=l50 sig_type=std_logic lab=vgp}
N 1960 -800 1920 -800 {lab=en}
C {lab_pin.sym} 1920 -800 0 0 {name=l52 sig_type=std_logic lab=en}
N 2000 -800 2040 -800 {lab=vdd}
C {lab_pin.sym} 2040 -800 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {disable, en low ties vgp to vdd} 1920 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -800 0 0 {name=CK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 2400 -830 2400 -860 {lab=vdd}
C {lab_pin.sym} 2400 -860 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 2400 -770 2400 -740 {lab=s}
C {lab_pin.sym} 2400 -740 0 1 {name=l60 sig_type=std_logic lab=s}
T {kick, lifts S with a fast vdd ramp before MSP can} 2340 -720 0 0 0.2 0.2 {}
C {ipin.sym} -100 -800 0 0 {name=p0 lab=en}
C {iopin.sym} -100 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -720 0 0 {name=p2 lab=vss}
C {iopin.sym} -100 -680 0 0 {name=p3 lab=vgp}
C {iopin.sym} -100 -640 0 0 {name=p4 lab=vgr}
T {fb_startup: senses V_GR, injects into vgp while the core is dead, en low holds the core off} -100 -1030 0 0 0.3 0.3 {}
