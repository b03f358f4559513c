v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=MNC1 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -830 320 -860 {lab=vcn}
C {lab_pin.sym} 320 -860 0 1 {name=l8 sig_type=std_logic lab=vcn}
N 320 -770 320 -740 {lab=ny1}
C {lab_pin.sym} 320 -740 0 1 {name=l10 sig_type=std_logic lab=ny1}
N 280 -800 240 -800 {lab=vcn}
C {lab_pin.sym} 240 -800 0 0 {name=l12 sig_type=std_logic lab=vcn}
N 320 -800 360 -800 {lab=vss}
C {lab_pin.sym} 360 -800 0 1 {name=l14 sig_type=std_logic lab=vss}
T {cascode-like, weak enough that vcn sits one cascode V_GS above the 170 mV mirror drain} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -800 0 0 {name=MNA1 l=44u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -830 740 -860 {lab=ny1}
C {lab_pin.sym} 740 -860 0 1 {name=l18 sig_type=std_logic lab=ny1}
N 740 -770 740 -740 {lab=vss}
C {lab_pin.sym} 740 -740 0 1 {name=l20 sig_type=std_logic lab=vss}
N 700 -800 660 -800 {lab=vcn}
C {lab_pin.sym} 660 -800 0 0 {name=l22 sig_type=std_logic lab=vcn}
N 740 -800 780 -800 {lab=vss}
C {lab_pin.sym} 780 -800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {mirror-like, weak and triode, sets ny1 near 170 mV, the mirror V_DS} 660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -800 0 0 {name=MNC2 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -830 1160 -860 {lab=vcp}
C {lab_pin.sym} 1160 -860 0 1 {name=l28 sig_type=std_logic lab=vcp}
N 1160 -770 1160 -740 {lab=ny2}
C {lab_pin.sym} 1160 -740 0 1 {name=l30 sig_type=std_logic lab=ny2}
N 1120 -800 1080 -800 {lab=vcn}
C {lab_pin.sym} 1080 -800 0 0 {name=l32 sig_type=std_logic lab=vcn}
N 1160 -800 1200 -800 {lab=vss}
C {lab_pin.sym} 1200 -800 0 1 {name=l34 sig_type=std_logic lab=vss}
T {copy of MNC1, sinks the PMOS stack current} 1080 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -800 0 0 {name=MNA2 l=44u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -830 1580 -860 {lab=ny2}
C {lab_pin.sym} 1580 -860 0 1 {name=l38 sig_type=std_logic lab=ny2}
N 1580 -770 1580 -740 {lab=vss}
C {lab_pin.sym} 1580 -740 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1540 -800 1500 -800 {lab=vcn}
C {lab_pin.sym} 1500 -800 0 0 {name=l42 sig_type=std_logic lab=vcn}
N 1580 -800 1620 -800 {lab=vss}
C {lab_pin.sym} 1620 -800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {copy of MNA1} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -800 0 0 {name=MPA l=24u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -830 2000 -860 {lab=vdd}
C {lab_pin.sym} 2000 -860 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 2000 -770 2000 -740 {lab=pz}
C {lab_pin.sym} 2000 -740 0 1 {name=l50 sig_type=std_logic lab=pz}
N 1960 -800 1920 -800 {lab=vcp}
C {lab_pin.sym} 1920 -800 0 0 {name=l52 sig_type=std_logic lab=vcp}
N 2000 -800 2040 -800 {lab=vdd}
C {lab_pin.sym} 2040 -800 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {mirror-like, weak and triode, sets vdd - pz near 200 mV} 1920 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MPC l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -830 2420 -860 {lab=pz}
C {lab_pin.sym} 2420 -860 0 1 {name=l58 sig_type=std_logic lab=pz}
N 2420 -770 2420 -740 {lab=vcp}
C {lab_pin.sym} 2420 -740 0 1 {name=l60 sig_type=std_logic lab=vcp}
N 2380 -800 2340 -800 {lab=vcp}
C {lab_pin.sym} 2340 -800 0 0 {name=l62 sig_type=std_logic lab=vcp}
N 2420 -800 2460 -800 {lab=vdd}
C {lab_pin.sym} 2460 -800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {cascode-like, same current per square as the tree's 10u/2u source cascodes at 250 nA} 2340 -720 0 0 0.2 0.2 {}
C {iopin.sym} -100 -800 0 0 {name=p0 lab=vdd}
C {iopin.sym} -100 -760 0 0 {name=p1 lab=vss}
C {iopin.sym} -100 -720 0 0 {name=p2 lab=vcn}
C {opin.sym} -100 -680 0 0 {name=p3 lab=vcp}
T {fb_cascode_bias: wide-swing cascode gates, vcn for the trim mirror and vcp for the tree, from the core's icas (about 25 nA), which enters at vcn} -100 -1090 0 0 0.3 0.3 {}
T {Each side is a self-cascode whose weak bottom device sets the mirror V_DS near V_DSsat + 70 mV} -100 -1060 0 0 0.3 0.3 {}
T {The bottom devices sit at the edge of saturation, so the mirror V_DS follows the square root of icas. At 25 nA the tree's source mirrors get 172 to 179 mV, which splits the 0.35 V headroom evenly at every corner; 18 and 35 nA give about 147 and 207 mV.} -100 -1030 0 0 0.3 0.3 {}
