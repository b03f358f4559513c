v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -830 320 -860 {lab=vdd}
C {lab_pin.sym} 320 -860 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 320 -770 320 -740 {lab=p1}
C {lab_pin.sym} 320 -740 0 1 {name=l10 sig_type=std_logic lab=p1}
N 280 -800 240 -800 {lab=vgp}
C {lab_pin.sym} 240 -800 0 0 {name=l12 sig_type=std_logic lab=vgp}
N 320 -800 360 -800 {lab=vdd}
C {lab_pin.sym} 360 -800 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {mirror unit, long for matching and output resistance} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -800 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -830 740 -860 {lab=vdd}
C {lab_pin.sym} 740 -860 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 740 -770 740 -740 {lab=p2}
C {lab_pin.sym} 740 -740 0 1 {name=l20 sig_type=std_logic lab=p2}
N 700 -800 660 -800 {lab=vgp}
C {lab_pin.sym} 660 -800 0 0 {name=l22 sig_type=std_logic lab=vgp}
N 740 -800 780 -800 {lab=vdd}
C {lab_pin.sym} 780 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {mirror unit, diode side of the loop through MC2} 660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -800 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -830 1160 -860 {lab=vdd}
C {lab_pin.sym} 1160 -860 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 1160 -770 1160 -740 {lab=p3}
C {lab_pin.sym} 1160 -740 0 1 {name=l30 sig_type=std_logic lab=p3}
N 1120 -800 1080 -800 {lab=vgp}
C {lab_pin.sym} 1080 -800 0 0 {name=l32 sig_type=std_logic lab=vgp}
N 1160 -800 1200 -800 {lab=vdd}
C {lab_pin.sym} 1200 -800 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {mirror unit feeding the MN3/MN4 self-cascode} 1080 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -800 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -830 1580 -860 {lab=p1}
C {lab_pin.sym} 1580 -860 0 1 {name=l38 sig_type=std_logic lab=p1}
N 1580 -770 1580 -740 {lab=vgc}
C {lab_pin.sym} 1580 -740 0 1 {name=l40 sig_type=std_logic lab=vgc}
N 1540 -800 1500 -800 {lab=vcpc}
C {lab_pin.sym} 1500 -800 0 0 {name=l42 sig_type=std_logic lab=vcpc}
N 1580 -800 1620 -800 {lab=vdd}
C {lab_pin.sym} 1620 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {cascode, holds MP1 drain equal to MP2 and MP3} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -800 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -830 2000 -860 {lab=p2}
C {lab_pin.sym} 2000 -860 0 1 {name=l48 sig_type=std_logic lab=p2}
N 2000 -770 2000 -740 {lab=vgp}
C {lab_pin.sym} 2000 -740 0 1 {name=l50 sig_type=std_logic lab=vgp}
N 1960 -800 1920 -800 {lab=vcpc}
C {lab_pin.sym} 1920 -800 0 0 {name=l52 sig_type=std_logic lab=vcpc}
N 2000 -800 2040 -800 {lab=vdd}
C {lab_pin.sym} 2040 -800 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {cascode of the diode branch} 1920 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -830 2420 -860 {lab=p3}
C {lab_pin.sym} 2420 -860 0 1 {name=l58 sig_type=std_logic lab=p3}
N 2420 -770 2420 -740 {lab=vgr}
C {lab_pin.sym} 2420 -740 0 1 {name=l60 sig_type=std_logic lab=vgr}
N 2380 -800 2340 -800 {lab=vcpc}
C {lab_pin.sym} 2340 -800 0 0 {name=l62 sig_type=std_logic lab=vcpc}
N 2420 -800 2460 -800 {lab=vdd}
C {lab_pin.sym} 2460 -800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {cascode of the V_GR branch} 2340 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=MNC1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -510 320 -540 {lab=vgc}
C {lab_pin.sym} 320 -540 0 1 {name=l68 sig_type=std_logic lab=vgc}
N 320 -450 320 -420 {lab=vgn}
C {lab_pin.sym} 320 -420 0 1 {name=l70 sig_type=std_logic lab=vgn}
N 280 -480 240 -480 {lab=vgc}
C {lab_pin.sym} 240 -480 0 0 {name=l72 sig_type=std_logic lab=vgc}
N 320 -480 360 -480 {lab=vss}
C {lab_pin.sym} 360 -480 0 1 {name=l74 sig_type=std_logic lab=vss}
T {diode over MN1, sets the MNC2 gate} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -480 0 0 {name=MNC2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -510 740 -540 {lab=vgp}
C {lab_pin.sym} 740 -540 0 1 {name=l78 sig_type=std_logic lab=vgp}
N 740 -450 740 -420 {lab=nd2}
C {lab_pin.sym} 740 -420 0 1 {name=l80 sig_type=std_logic lab=nd2}
N 700 -480 660 -480 {lab=vgc}
C {lab_pin.sym} 660 -480 0 0 {name=l82 sig_type=std_logic lab=vgc}
N 740 -480 780 -480 {lab=vss}
C {lab_pin.sym} 780 -480 0 1 {name=l84 sig_type=std_logic lab=vss}
T {holds MN2 drain near MN1 drain, so V_X does not move with vdd by DIBL} 660 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -480 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -510 1160 -540 {lab=vgn}
C {lab_pin.sym} 1160 -540 0 1 {name=l88 sig_type=std_logic lab=vgn}
N 1160 -450 1160 -420 {lab=vss}
C {lab_pin.sym} 1160 -420 0 1 {name=l90 sig_type=std_logic lab=vss}
N 1120 -480 1080 -480 {lab=vgn}
C {lab_pin.sym} 1080 -480 0 0 {name=l92 sig_type=std_logic lab=vgn}
N 1160 -480 1200 -480 {lab=vss}
C {lab_pin.sym} 1200 -480 0 1 {name=l94 sig_type=std_logic lab=vss}
T {weak inversion diode} 1080 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -480 0 0 {name=MN2 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -510 1580 -540 {lab=nd2}
C {lab_pin.sym} 1580 -540 0 1 {name=l98 sig_type=std_logic lab=nd2}
N 1580 -450 1580 -420 {lab=vx}
C {lab_pin.sym} 1580 -420 0 1 {name=l100 sig_type=std_logic lab=vx}
N 1540 -480 1500 -480 {lab=vgn}
C {lab_pin.sym} 1500 -480 0 0 {name=l102 sig_type=std_logic lab=vgn}
N 1580 -480 1620 -480 {lab=vss}
C {lab_pin.sym} 1620 -480 0 1 {name=l104 sig_type=std_logic lab=vss}
T {K = 8 fingers of MN1, V_X = U_T ln K plus a small DIBL term} 1500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -480 0 0 {name=MR l=31u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -510 2000 -540 {lab=vx}
C {lab_pin.sym} 2000 -540 0 1 {name=l108 sig_type=std_logic lab=vx}
N 2000 -450 2000 -420 {lab=vss}
C {lab_pin.sym} 2000 -420 0 1 {name=l110 sig_type=std_logic lab=vss}
N 1960 -480 1920 -480 {lab=vgr}
C {lab_pin.sym} 1920 -480 0 0 {name=l112 sig_type=std_logic lab=vgr}
N 2000 -480 2040 -480 {lab=vss}
C {lab_pin.sym} 2040 -480 0 1 {name=l114 sig_type=std_logic lab=vss}
T {triode degeneration; 31 um against 24 um of MN3/MN4 puts its V_T lower, which cancels the mobility term at typical} 1920 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=MN3 l=24u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -510 2420 -540 {lab=vgr}
C {lab_pin.sym} 2420 -540 0 1 {name=l118 sig_type=std_logic lab=vgr}
N 2420 -450 2420 -420 {lab=vm}
C {lab_pin.sym} 2420 -420 0 1 {name=l120 sig_type=std_logic lab=vm}
N 2380 -480 2340 -480 {lab=vgr}
C {lab_pin.sym} 2340 -480 0 0 {name=l122 sig_type=std_logic lab=vgr}
N 2420 -480 2460 -480 {lab=vss}
C {lab_pin.sym} 2460 -480 0 1 {name=l124 sig_type=std_logic lab=vss}
T {self-cascode top, saturated; close to MR in width so mainly length sets the V_T difference} 2340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MN4 l=24u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -190 320 -220 {lab=vm}
C {lab_pin.sym} 320 -220 0 1 {name=l128 sig_type=std_logic lab=vm}
N 320 -130 320 -100 {lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l130 sig_type=std_logic lab=vss}
N 280 -160 240 -160 {lab=vgr}
C {lab_pin.sym} 240 -160 0 0 {name=l132 sig_type=std_logic lab=vgr}
N 320 -160 360 -160 {lab=vss}
C {lab_pin.sym} 360 -160 0 1 {name=l134 sig_type=std_logic lab=vss}
T {self-cascode bottom, triode; no supply node reaches its gate} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=MN6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -190 740 -220 {lab=vcpc}
C {lab_pin.sym} 740 -220 0 1 {name=l138 sig_type=std_logic lab=vcpc}
N 740 -130 740 -100 {lab=vss}
C {lab_pin.sym} 740 -100 0 1 {name=l140 sig_type=std_logic lab=vss}
N 700 -160 660 -160 {lab=vgn}
C {lab_pin.sym} 660 -160 0 0 {name=l142 sig_type=std_logic lab=vgn}
N 740 -160 780 -160 {lab=vss}
C {lab_pin.sym} 780 -160 0 1 {name=l144 sig_type=std_logic lab=vss}
T {I_C/4 into MB} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -160 0 0 {name=MB l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -190 1160 -220 {lab=vdd}
C {lab_pin.sym} 1160 -220 0 1 {name=l148 sig_type=std_logic lab=vdd}
N 1160 -130 1160 -100 {lab=vcpc}
C {lab_pin.sym} 1160 -100 0 1 {name=l150 sig_type=std_logic lab=vcpc}
N 1120 -160 1080 -160 {lab=vcpc}
C {lab_pin.sym} 1080 -160 0 0 {name=l152 sig_type=std_logic lab=vcpc}
N 1160 -160 1200 -160 {lab=vdd}
C {lab_pin.sym} 1200 -160 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {weak diode, vcpc sits about 0.6 V below vdd so the mirror keeps 0.25 V of V_SD} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -160 0 0 {name=MP7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -190 1580 -220 {lab=vdd}
C {lab_pin.sym} 1580 -220 0 1 {name=l158 sig_type=std_logic lab=vdd}
N 1580 -130 1580 -100 {lab=p7}
C {lab_pin.sym} 1580 -100 0 1 {name=l160 sig_type=std_logic lab=p7}
N 1540 -160 1500 -160 {lab=vgp}
C {lab_pin.sym} 1500 -160 0 0 {name=l162 sig_type=std_logic lab=vgp}
N 1580 -160 1620 -160 {lab=vdd}
C {lab_pin.sym} 1620 -160 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {itrim copy, I_C/2} 1500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -160 0 0 {name=MC7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -190 2000 -220 {lab=p7}
C {lab_pin.sym} 2000 -220 0 1 {name=l168 sig_type=std_logic lab=p7}
N 2000 -130 2000 -100 {lab=itrim}
C {lab_pin.sym} 2000 -100 0 1 {name=l170 sig_type=std_logic lab=itrim}
N 1960 -160 1920 -160 {lab=vcpc}
C {lab_pin.sym} 1920 -160 0 0 {name=l172 sig_type=std_logic lab=vcpc}
N 2000 -160 2040 -160 {lab=vdd}
C {lab_pin.sym} 2040 -160 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {itrim cascode} 1920 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -160 0 0 {name=MP8 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -190 2420 -220 {lab=vdd}
C {lab_pin.sym} 2420 -220 0 1 {name=l178 sig_type=std_logic lab=vdd}
N 2420 -130 2420 -100 {lab=p8}
C {lab_pin.sym} 2420 -100 0 1 {name=l180 sig_type=std_logic lab=p8}
N 2380 -160 2340 -160 {lab=vgp}
C {lab_pin.sym} 2340 -160 0 0 {name=l182 sig_type=std_logic lab=vgp}
N 2420 -160 2460 -160 {lab=vdd}
C {lab_pin.sym} 2460 -160 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {icas copy, I_C/4} 2340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MC8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 130 320 100 {lab=p8}
C {lab_pin.sym} 320 100 0 1 {name=l188 sig_type=std_logic lab=p8}
N 320 190 320 220 {lab=icas}
C {lab_pin.sym} 320 220 0 1 {name=l190 sig_type=std_logic lab=icas}
N 280 160 240 160 {lab=vcpc}
C {lab_pin.sym} 240 160 0 0 {name=l192 sig_type=std_logic lab=vcpc}
N 320 160 360 160 {lab=vdd}
C {lab_pin.sym} 360 160 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {icas cascode} 240 240 0 0 0.2 0.2 {}
C {iopin.sym} -100 -800 0 0 {name=p0 lab=vdd}
C {iopin.sym} -100 -760 0 0 {name=p1 lab=vss}
C {iopin.sym} -100 -720 0 0 {name=p2 lab=vgp}
C {iopin.sym} -100 -680 0 0 {name=p3 lab=vgr}
C {iopin.sym} -100 -640 0 0 {name=p4 lab=vcpc}
C {opin.sym} -100 -600 0 0 {name=p5 lab=itrim}
C {opin.sym} -100 -560 0 0 {name=p6 lab=icas}
T {fb_core: beta multiplier with a triode NMOS (MR) in place of the resistor, I_C near 140 nA at typical} -100 -1030 0 0 0.3 0.3 {}
