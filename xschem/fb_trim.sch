v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=MSIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -830 320 -860 {lab=itrim}
C {lab_pin.sym} 320 -860 0 1 {name=l2 sig_type=std_logic lab=itrim}
N 320 -770 320 -740 {lab=sin}
C {lab_pin.sym} 320 -740 0 1 {name=l4 sig_type=std_logic lab=sin}
N 280 -800 240 -800 {lab=en}
C {lab_pin.sym} 240 -800 0 0 {name=l6 sig_type=std_logic lab=en}
N 320 -800 360 -800 {lab=vss}
C {lab_pin.sym} 360 -800 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input switch, minimum area against gate tunneling} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -800 0 0 {name=MCIN l=10u w=10.5u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -830 740 -860 {lab=sin}
C {lab_pin.sym} 740 -860 0 1 {name=l10 sig_type=std_logic lab=sin}
N 740 -770 740 -740 {lab=din}
C {lab_pin.sym} 740 -740 0 1 {name=l12 sig_type=std_logic lab=din}
N 700 -800 660 -800 {lab=vcn}
C {lab_pin.sym} 660 -800 0 0 {name=l14 sig_type=std_logic lab=vcn}
N 740 -800 780 -800 {lab=vss}
C {lab_pin.sym} 780 -800 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input cascode, 35 units} 660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -800 0 0 {name=MNIN l=20u w=10.5u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -830 1160 -860 {lab=din}
C {lab_pin.sym} 1160 -860 0 1 {name=l18 sig_type=std_logic lab=din}
N 1160 -770 1160 -740 {lab=vss}
C {lab_pin.sym} 1160 -740 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1120 -800 1080 -800 {lab=vgt}
C {lab_pin.sym} 1080 -800 0 0 {name=l22 sig_type=std_logic lab=vgt}
N 1160 -800 1200 -800 {lab=vss}
C {lab_pin.sym} 1200 -800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input mirror, 35 units: 50 nA in gives 125 nA at code 31.5} 1080 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -800 0 0 {name=MF l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -830 1580 -860 {lab=vdd}
C {lab_pin.sym} 1580 -860 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1580 -770 1580 -740 {lab=vgt}
C {lab_pin.sym} 1580 -740 0 1 {name=l28 sig_type=std_logic lab=vgt}
N 1540 -800 1500 -800 {lab=itrim}
C {lab_pin.sym} 1500 -800 0 0 {name=l30 sig_type=std_logic lab=itrim}
N 1580 -800 1620 -800 {lab=vss}
C {lab_pin.sym} 1620 -800 0 1 {name=l32 sig_type=std_logic lab=vss}
T {follower, W/L 0.06 holds itrim under 0.55 V at ss, 0 C} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -800 0 0 {name=MB l=20u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -830 2000 -860 {lab=vgt}
C {lab_pin.sym} 2000 -860 0 1 {name=l34 sig_type=std_logic lab=vgt}
N 2000 -770 2000 -740 {lab=vss}
C {lab_pin.sym} 2000 -740 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1960 -800 1920 -800 {lab=vgt}
C {lab_pin.sym} 1920 -800 0 0 {name=l38 sig_type=std_logic lab=vgt}
N 2000 -800 2040 -800 {lab=vss}
C {lab_pin.sym} 2040 -800 0 1 {name=l40 sig_type=std_logic lab=vss}
T {follower load, 32 units (46 nA) for 60 degrees of phase margin} 1920 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=MX l=2u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -830 2420 -860 {lab=vgt}
C {lab_pin.sym} 2420 -860 0 1 {name=l42 sig_type=std_logic lab=vgt}
N 2420 -770 2420 -740 {lab=vss}
C {lab_pin.sym} 2420 -740 0 1 {name=l44 sig_type=std_logic lab=vss}
N 2380 -800 2340 -800 {lab=rd}
C {lab_pin.sym} 2340 -800 0 0 {name=l46 sig_type=std_logic lab=rd}
N 2420 -800 2460 -800 {lab=vss}
C {lab_pin.sym} 2460 -800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {boost, 1.8u/2u keeps the input cascode saturated at ff, 70 C} 2340 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=MRC l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -510 320 -540 {lab=vdd}
C {lab_pin.sym} 320 -540 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 320 -450 320 -420 {lab=rd}
C {lab_pin.sym} 320 -420 0 1 {name=l52 sig_type=std_logic lab=rd}
N 280 -480 240 -480 {lab=vcn}
C {lab_pin.sym} 240 -480 0 0 {name=l54 sig_type=std_logic lab=vcn}
N 320 -480 360 -480 {lab=vss}
C {lab_pin.sym} 360 -480 0 1 {name=l56 sig_type=std_logic lab=vss}
T {replica cascode unit, rd copies a leg drain} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -480 0 0 {name=MRN l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -510 740 -540 {lab=rd}
C {lab_pin.sym} 740 -540 0 1 {name=l58 sig_type=std_logic lab=rd}
N 740 -450 740 -420 {lab=vss}
C {lab_pin.sym} 740 -420 0 1 {name=l60 sig_type=std_logic lab=vss}
N 700 -480 660 -480 {lab=vgt}
C {lab_pin.sym} 660 -480 0 0 {name=l62 sig_type=std_logic lab=vgt}
N 740 -480 780 -480 {lab=vss}
C {lab_pin.sym} 780 -480 0 1 {name=l64 sig_type=std_logic lab=vss}
T {replica mirror unit} 660 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -480 0 0 {name=MKR l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -510 1160 -540 {lab=vss}
C {lab_pin.sym} 1160 -540 0 1 {name=l66 sig_type=std_logic lab=vss}
N 1160 -450 1160 -420 {lab=vss}
C {lab_pin.sym} 1160 -420 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1120 -480 1080 -480 {lab=rd}
C {lab_pin.sym} 1080 -480 0 0 {name=l70 sig_type=std_logic lab=rd}
N 1160 -480 1200 -480 {lab=vss}
C {lab_pin.sym} 1200 -480 0 1 {name=l72 sig_type=std_logic lab=vss}
T {10 kHz pole on rd keeps MX out of the loop} 1080 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -480 0 0 {name=MK l=20u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -510 1580 -540 {lab=vss}
C {lab_pin.sym} 1580 -540 0 1 {name=l74 sig_type=std_logic lab=vss}
N 1580 -450 1580 -420 {lab=vss}
C {lab_pin.sym} 1580 -420 0 1 {name=l76 sig_type=std_logic lab=vss}
N 1540 -480 1500 -480 {lab=itrim}
C {lab_pin.sym} 1500 -480 0 0 {name=l78 sig_type=std_logic lab=itrim}
N 1580 -480 1620 -480 {lab=vss}
C {lab_pin.sym} 1620 -480 0 1 {name=l80 sig_type=std_logic lab=vss}
T {compensation, 1.2 pF in accumulation, 50x less gate current than an NMOS} 1500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -480 0 0 {name=MSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -510 2000 -540 {lab=iset}
C {lab_pin.sym} 2000 -540 0 1 {name=l82 sig_type=std_logic lab=iset}
N 2000 -450 2000 -420 {lab=sbase}
C {lab_pin.sym} 2000 -420 0 1 {name=l84 sig_type=std_logic lab=sbase}
N 1960 -480 1920 -480 {lab=en}
C {lab_pin.sym} 1920 -480 0 0 {name=l86 sig_type=std_logic lab=en}
N 2000 -480 2040 -480 {lab=vss}
C {lab_pin.sym} 2040 -480 0 1 {name=l88 sig_type=std_logic lab=vss}
T {base switch} 1920 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=MCB l=10u w=16.8u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -510 2420 -540 {lab=sbase}
C {lab_pin.sym} 2420 -540 0 1 {name=l90 sig_type=std_logic lab=sbase}
N 2420 -450 2420 -420 {lab=dbase}
C {lab_pin.sym} 2420 -420 0 1 {name=l92 sig_type=std_logic lab=dbase}
N 2380 -480 2340 -480 {lab=vcn}
C {lab_pin.sym} 2340 -480 0 0 {name=l94 sig_type=std_logic lab=vcn}
N 2420 -480 2460 -480 {lab=vss}
C {lab_pin.sym} 2460 -480 0 1 {name=l96 sig_type=std_logic lab=vss}
T {base cascode, 56 units} 2340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MNB l=20u w=16.8u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -190 320 -220 {lab=dbase}
C {lab_pin.sym} 320 -220 0 1 {name=l98 sig_type=std_logic lab=dbase}
N 320 -130 320 -100 {lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l100 sig_type=std_logic lab=vss}
N 280 -160 240 -160 {lab=vgt}
C {lab_pin.sym} 240 -160 0 0 {name=l102 sig_type=std_logic lab=vgt}
N 320 -160 360 -160 {lab=vss}
C {lab_pin.sym} 360 -160 0 1 {name=l104 sig_type=std_logic lab=vss}
T {base mirror, 56 units} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MQB l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -190 740 -220 {lab=vdd}
C {lab_pin.sym} 740 -220 0 1 {name=l106 sig_type=std_logic lab=vdd}
N 740 -130 740 -100 {lab=dbase}
C {lab_pin.sym} 740 -100 0 1 {name=l108 sig_type=std_logic lab=dbase}
N 700 -160 660 -160 {lab=en}
C {lab_pin.sym} 660 -160 0 0 {name=l110 sig_type=std_logic lab=en}
N 740 -160 780 -160 {lab=vdd}
C {lab_pin.sym} 780 -160 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {disable park, lifts dbase to vdd} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -160 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -190 1160 -220 {lab=iset}
C {lab_pin.sym} 1160 -220 0 1 {name=l114 sig_type=std_logic lab=iset}
N 1160 -130 1160 -100 {lab=s0}
C {lab_pin.sym} 1160 -100 0 1 {name=l116 sig_type=std_logic lab=s0}
N 1120 -160 1080 -160 {lab=trim0}
C {lab_pin.sym} 1080 -160 0 0 {name=l118 sig_type=std_logic lab=trim0}
N 1160 -160 1200 -160 {lab=vss}
C {lab_pin.sym} 1200 -160 0 1 {name=l120 sig_type=std_logic lab=vss}
T {leg switch, minimum area against gate tunneling} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -160 0 0 {name=MC0 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -190 1580 -220 {lab=s0}
C {lab_pin.sym} 1580 -220 0 1 {name=l122 sig_type=std_logic lab=s0}
N 1580 -130 1580 -100 {lab=d0}
C {lab_pin.sym} 1580 -100 0 1 {name=l124 sig_type=std_logic lab=d0}
N 1540 -160 1500 -160 {lab=vcn}
C {lab_pin.sym} 1500 -160 0 0 {name=l126 sig_type=std_logic lab=vcn}
N 1580 -160 1620 -160 {lab=vss}
C {lab_pin.sym} 1620 -160 0 1 {name=l128 sig_type=std_logic lab=vss}
T {cascode, 1 unit} 1500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -160 0 0 {name=MN0 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -190 2000 -220 {lab=d0}
C {lab_pin.sym} 2000 -220 0 1 {name=l130 sig_type=std_logic lab=d0}
N 2000 -130 2000 -100 {lab=vss}
C {lab_pin.sym} 2000 -100 0 1 {name=l132 sig_type=std_logic lab=vss}
N 1960 -160 1920 -160 {lab=vgt}
C {lab_pin.sym} 1920 -160 0 0 {name=l134 sig_type=std_logic lab=vgt}
N 2000 -160 2040 -160 {lab=vss}
C {lab_pin.sym} 2040 -160 0 1 {name=l136 sig_type=std_logic lab=vss}
T {mirror, 1 unit} 1920 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -160 0 0 {name=MP0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -190 2420 -220 {lab=vdd}
C {lab_pin.sym} 2420 -220 0 1 {name=l138 sig_type=std_logic lab=vdd}
N 2420 -130 2420 -100 {lab=s0}
C {lab_pin.sym} 2420 -100 0 1 {name=l140 sig_type=std_logic lab=s0}
N 2380 -160 2340 -160 {lab=trim0}
C {lab_pin.sym} 2340 -160 0 0 {name=l142 sig_type=std_logic lab=trim0}
N 2420 -160 2460 -160 {lab=vdd}
C {lab_pin.sym} 2460 -160 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {park, holds s0 high when the leg is off} 2340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MQ0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 130 320 100 {lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l146 sig_type=std_logic lab=vdd}
N 320 190 320 220 {lab=d0}
C {lab_pin.sym} 320 220 0 1 {name=l148 sig_type=std_logic lab=d0}
N 280 160 240 160 {lab=en}
C {lab_pin.sym} 240 160 0 0 {name=l150 sig_type=std_logic lab=en}
N 320 160 360 160 {lab=vdd}
C {lab_pin.sym} 360 160 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {disable park, cascode off with its source at vdd} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 130 740 100 {lab=iset}
C {lab_pin.sym} 740 100 0 1 {name=l154 sig_type=std_logic lab=iset}
N 740 190 740 220 {lab=s1}
C {lab_pin.sym} 740 220 0 1 {name=l156 sig_type=std_logic lab=s1}
N 700 160 660 160 {lab=trim1}
C {lab_pin.sym} 660 160 0 0 {name=l158 sig_type=std_logic lab=trim1}
N 740 160 780 160 {lab=vss}
C {lab_pin.sym} 780 160 0 1 {name=l160 sig_type=std_logic lab=vss}
T {leg switch} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 160 0 0 {name=MC1 l=10u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 130 1160 100 {lab=s1}
C {lab_pin.sym} 1160 100 0 1 {name=l162 sig_type=std_logic lab=s1}
N 1160 190 1160 220 {lab=d1}
C {lab_pin.sym} 1160 220 0 1 {name=l164 sig_type=std_logic lab=d1}
N 1120 160 1080 160 {lab=vcn}
C {lab_pin.sym} 1080 160 0 0 {name=l166 sig_type=std_logic lab=vcn}
N 1160 160 1200 160 {lab=vss}
C {lab_pin.sym} 1200 160 0 1 {name=l168 sig_type=std_logic lab=vss}
T {cascode, 2 units} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=MN1 l=20u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 130 1580 100 {lab=d1}
C {lab_pin.sym} 1580 100 0 1 {name=l170 sig_type=std_logic lab=d1}
N 1580 190 1580 220 {lab=vss}
C {lab_pin.sym} 1580 220 0 1 {name=l172 sig_type=std_logic lab=vss}
N 1540 160 1500 160 {lab=vgt}
C {lab_pin.sym} 1500 160 0 0 {name=l174 sig_type=std_logic lab=vgt}
N 1580 160 1620 160 {lab=vss}
C {lab_pin.sym} 1620 160 0 1 {name=l176 sig_type=std_logic lab=vss}
T {mirror, 2 units} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 160 0 0 {name=MP1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 130 2000 100 {lab=vdd}
C {lab_pin.sym} 2000 100 0 1 {name=l178 sig_type=std_logic lab=vdd}
N 2000 190 2000 220 {lab=s1}
C {lab_pin.sym} 2000 220 0 1 {name=l180 sig_type=std_logic lab=s1}
N 1960 160 1920 160 {lab=trim1}
C {lab_pin.sym} 1920 160 0 0 {name=l182 sig_type=std_logic lab=trim1}
N 2000 160 2040 160 {lab=vdd}
C {lab_pin.sym} 2040 160 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {park} 1920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 160 0 0 {name=MQ1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 130 2420 100 {lab=vdd}
C {lab_pin.sym} 2420 100 0 1 {name=l186 sig_type=std_logic lab=vdd}
N 2420 190 2420 220 {lab=d1}
C {lab_pin.sym} 2420 220 0 1 {name=l188 sig_type=std_logic lab=d1}
N 2380 160 2340 160 {lab=en}
C {lab_pin.sym} 2340 160 0 0 {name=l190 sig_type=std_logic lab=en}
N 2420 160 2460 160 {lab=vdd}
C {lab_pin.sym} 2460 160 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {disable park} 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 450 320 420 {lab=iset}
C {lab_pin.sym} 320 420 0 1 {name=l194 sig_type=std_logic lab=iset}
N 320 510 320 540 {lab=s2}
C {lab_pin.sym} 320 540 0 1 {name=l196 sig_type=std_logic lab=s2}
N 280 480 240 480 {lab=trim2}
C {lab_pin.sym} 240 480 0 0 {name=l198 sig_type=std_logic lab=trim2}
N 320 480 360 480 {lab=vss}
C {lab_pin.sym} 360 480 0 1 {name=l200 sig_type=std_logic lab=vss}
T {leg switch} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MC2 l=10u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 450 740 420 {lab=s2}
C {lab_pin.sym} 740 420 0 1 {name=l202 sig_type=std_logic lab=s2}
N 740 510 740 540 {lab=d2}
C {lab_pin.sym} 740 540 0 1 {name=l204 sig_type=std_logic lab=d2}
N 700 480 660 480 {lab=vcn}
C {lab_pin.sym} 660 480 0 0 {name=l206 sig_type=std_logic lab=vcn}
N 740 480 780 480 {lab=vss}
C {lab_pin.sym} 780 480 0 1 {name=l208 sig_type=std_logic lab=vss}
T {cascode, 4 units} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 480 0 0 {name=MN2 l=20u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 450 1160 420 {lab=d2}
C {lab_pin.sym} 1160 420 0 1 {name=l210 sig_type=std_logic lab=d2}
N 1160 510 1160 540 {lab=vss}
C {lab_pin.sym} 1160 540 0 1 {name=l212 sig_type=std_logic lab=vss}
N 1120 480 1080 480 {lab=vgt}
C {lab_pin.sym} 1080 480 0 0 {name=l214 sig_type=std_logic lab=vgt}
N 1160 480 1200 480 {lab=vss}
C {lab_pin.sym} 1200 480 0 1 {name=l216 sig_type=std_logic lab=vss}
T {mirror, 4 units} 1080 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=MP2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 450 1580 420 {lab=vdd}
C {lab_pin.sym} 1580 420 0 1 {name=l218 sig_type=std_logic lab=vdd}
N 1580 510 1580 540 {lab=s2}
C {lab_pin.sym} 1580 540 0 1 {name=l220 sig_type=std_logic lab=s2}
N 1540 480 1500 480 {lab=trim2}
C {lab_pin.sym} 1500 480 0 0 {name=l222 sig_type=std_logic lab=trim2}
N 1580 480 1620 480 {lab=vdd}
C {lab_pin.sym} 1620 480 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {park} 1500 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 480 0 0 {name=MQ2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 450 2000 420 {lab=vdd}
C {lab_pin.sym} 2000 420 0 1 {name=l226 sig_type=std_logic lab=vdd}
N 2000 510 2000 540 {lab=d2}
C {lab_pin.sym} 2000 540 0 1 {name=l228 sig_type=std_logic lab=d2}
N 1960 480 1920 480 {lab=en}
C {lab_pin.sym} 1920 480 0 0 {name=l230 sig_type=std_logic lab=en}
N 2000 480 2040 480 {lab=vdd}
C {lab_pin.sym} 2040 480 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {disable park} 1920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 480 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 450 2420 420 {lab=iset}
C {lab_pin.sym} 2420 420 0 1 {name=l234 sig_type=std_logic lab=iset}
N 2420 510 2420 540 {lab=s3}
C {lab_pin.sym} 2420 540 0 1 {name=l236 sig_type=std_logic lab=s3}
N 2380 480 2340 480 {lab=trim3}
C {lab_pin.sym} 2340 480 0 0 {name=l238 sig_type=std_logic lab=trim3}
N 2420 480 2460 480 {lab=vss}
C {lab_pin.sym} 2460 480 0 1 {name=l240 sig_type=std_logic lab=vss}
T {leg switch} 2340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MC3 l=10u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 770 320 740 {lab=s3}
C {lab_pin.sym} 320 740 0 1 {name=l242 sig_type=std_logic lab=s3}
N 320 830 320 860 {lab=d3}
C {lab_pin.sym} 320 860 0 1 {name=l244 sig_type=std_logic lab=d3}
N 280 800 240 800 {lab=vcn}
C {lab_pin.sym} 240 800 0 0 {name=l246 sig_type=std_logic lab=vcn}
N 320 800 360 800 {lab=vss}
C {lab_pin.sym} 360 800 0 1 {name=l248 sig_type=std_logic lab=vss}
T {cascode, 8 units} 240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MN3 l=20u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 770 740 740 {lab=d3}
C {lab_pin.sym} 740 740 0 1 {name=l250 sig_type=std_logic lab=d3}
N 740 830 740 860 {lab=vss}
C {lab_pin.sym} 740 860 0 1 {name=l252 sig_type=std_logic lab=vss}
N 700 800 660 800 {lab=vgt}
C {lab_pin.sym} 660 800 0 0 {name=l254 sig_type=std_logic lab=vgt}
N 740 800 780 800 {lab=vss}
C {lab_pin.sym} 780 800 0 1 {name=l256 sig_type=std_logic lab=vss}
T {mirror, 8 units} 660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 800 0 0 {name=MP3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 770 1160 740 {lab=vdd}
C {lab_pin.sym} 1160 740 0 1 {name=l258 sig_type=std_logic lab=vdd}
N 1160 830 1160 860 {lab=s3}
C {lab_pin.sym} 1160 860 0 1 {name=l260 sig_type=std_logic lab=s3}
N 1120 800 1080 800 {lab=trim3}
C {lab_pin.sym} 1080 800 0 0 {name=l262 sig_type=std_logic lab=trim3}
N 1160 800 1200 800 {lab=vdd}
C {lab_pin.sym} 1200 800 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {park} 1080 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MQ3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 770 1580 740 {lab=vdd}
C {lab_pin.sym} 1580 740 0 1 {name=l266 sig_type=std_logic lab=vdd}
N 1580 830 1580 860 {lab=d3}
C {lab_pin.sym} 1580 860 0 1 {name=l268 sig_type=std_logic lab=d3}
N 1540 800 1500 800 {lab=en}
C {lab_pin.sym} 1500 800 0 0 {name=l270 sig_type=std_logic lab=en}
N 1580 800 1620 800 {lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {disable park} 1500 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 800 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 770 2000 740 {lab=iset}
C {lab_pin.sym} 2000 740 0 1 {name=l274 sig_type=std_logic lab=iset}
N 2000 830 2000 860 {lab=s4}
C {lab_pin.sym} 2000 860 0 1 {name=l276 sig_type=std_logic lab=s4}
N 1960 800 1920 800 {lab=trim4}
C {lab_pin.sym} 1920 800 0 0 {name=l278 sig_type=std_logic lab=trim4}
N 2000 800 2040 800 {lab=vss}
C {lab_pin.sym} 2040 800 0 1 {name=l280 sig_type=std_logic lab=vss}
T {leg switch} 1920 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MC4 l=10u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 770 2420 740 {lab=s4}
C {lab_pin.sym} 2420 740 0 1 {name=l282 sig_type=std_logic lab=s4}
N 2420 830 2420 860 {lab=d4}
C {lab_pin.sym} 2420 860 0 1 {name=l284 sig_type=std_logic lab=d4}
N 2380 800 2340 800 {lab=vcn}
C {lab_pin.sym} 2340 800 0 0 {name=l286 sig_type=std_logic lab=vcn}
N 2420 800 2460 800 {lab=vss}
C {lab_pin.sym} 2460 800 0 1 {name=l288 sig_type=std_logic lab=vss}
T {cascode, 16 units} 2340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1120 0 0 {name=MN4 l=20u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1090 320 1060 {lab=d4}
C {lab_pin.sym} 320 1060 0 1 {name=l290 sig_type=std_logic lab=d4}
N 320 1150 320 1180 {lab=vss}
C {lab_pin.sym} 320 1180 0 1 {name=l292 sig_type=std_logic lab=vss}
N 280 1120 240 1120 {lab=vgt}
C {lab_pin.sym} 240 1120 0 0 {name=l294 sig_type=std_logic lab=vgt}
N 320 1120 360 1120 {lab=vss}
C {lab_pin.sym} 360 1120 0 1 {name=l296 sig_type=std_logic lab=vss}
T {mirror, 16 units} 240 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1120 0 0 {name=MP4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1090 740 1060 {lab=vdd}
C {lab_pin.sym} 740 1060 0 1 {name=l298 sig_type=std_logic lab=vdd}
N 740 1150 740 1180 {lab=s4}
C {lab_pin.sym} 740 1180 0 1 {name=l300 sig_type=std_logic lab=s4}
N 700 1120 660 1120 {lab=trim4}
C {lab_pin.sym} 660 1120 0 0 {name=l302 sig_type=std_logic lab=trim4}
N 740 1120 780 1120 {lab=vdd}
C {lab_pin.sym} 780 1120 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {park} 660 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1120 0 0 {name=MQ4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 1090 1160 1060 {lab=vdd}
C {lab_pin.sym} 1160 1060 0 1 {name=l306 sig_type=std_logic lab=vdd}
N 1160 1150 1160 1180 {lab=d4}
C {lab_pin.sym} 1160 1180 0 1 {name=l308 sig_type=std_logic lab=d4}
N 1120 1120 1080 1120 {lab=en}
C {lab_pin.sym} 1080 1120 0 0 {name=l310 sig_type=std_logic lab=en}
N 1160 1120 1200 1120 {lab=vdd}
C {lab_pin.sym} 1200 1120 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {disable park} 1080 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 1090 1580 1060 {lab=iset}
C {lab_pin.sym} 1580 1060 0 1 {name=l314 sig_type=std_logic lab=iset}
N 1580 1150 1580 1180 {lab=s5}
C {lab_pin.sym} 1580 1180 0 1 {name=l316 sig_type=std_logic lab=s5}
N 1540 1120 1500 1120 {lab=trim5}
C {lab_pin.sym} 1500 1120 0 0 {name=l318 sig_type=std_logic lab=trim5}
N 1580 1120 1620 1120 {lab=vss}
C {lab_pin.sym} 1620 1120 0 1 {name=l320 sig_type=std_logic lab=vss}
T {MSB switch} 1500 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1120 0 0 {name=MC5 l=10u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 1090 2000 1060 {lab=s5}
C {lab_pin.sym} 2000 1060 0 1 {name=l322 sig_type=std_logic lab=s5}
N 2000 1150 2000 1180 {lab=d5}
C {lab_pin.sym} 2000 1180 0 1 {name=l324 sig_type=std_logic lab=d5}
N 1960 1120 1920 1120 {lab=vcn}
C {lab_pin.sym} 1920 1120 0 0 {name=l326 sig_type=std_logic lab=vcn}
N 2000 1120 2040 1120 {lab=vss}
C {lab_pin.sym} 2040 1120 0 1 {name=l328 sig_type=std_logic lab=vss}
T {cascode, 32 units} 1920 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1120 0 0 {name=MN5 l=20u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1090 2420 1060 {lab=d5}
C {lab_pin.sym} 2420 1060 0 1 {name=l330 sig_type=std_logic lab=d5}
N 2420 1150 2420 1180 {lab=vss}
C {lab_pin.sym} 2420 1180 0 1 {name=l332 sig_type=std_logic lab=vss}
N 2380 1120 2340 1120 {lab=vgt}
C {lab_pin.sym} 2340 1120 0 0 {name=l334 sig_type=std_logic lab=vgt}
N 2420 1120 2460 1120 {lab=vss}
C {lab_pin.sym} 2460 1120 0 1 {name=l336 sig_type=std_logic lab=vss}
T {mirror, 32 units} 2340 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1440 0 0 {name=MP5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 1410 320 1380 {lab=vdd}
C {lab_pin.sym} 320 1380 0 1 {name=l338 sig_type=std_logic lab=vdd}
N 320 1470 320 1500 {lab=s5}
C {lab_pin.sym} 320 1500 0 1 {name=l340 sig_type=std_logic lab=s5}
N 280 1440 240 1440 {lab=trim5}
C {lab_pin.sym} 240 1440 0 0 {name=l342 sig_type=std_logic lab=trim5}
N 320 1440 360 1440 {lab=vdd}
C {lab_pin.sym} 360 1440 0 1 {name=l344 sig_type=std_logic lab=vdd}
T {park} 240 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=MQ5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 1410 740 1380 {lab=vdd}
C {lab_pin.sym} 740 1380 0 1 {name=l346 sig_type=std_logic lab=vdd}
N 740 1470 740 1500 {lab=d5}
C {lab_pin.sym} 740 1500 0 1 {name=l348 sig_type=std_logic lab=d5}
N 700 1440 660 1440 {lab=en}
C {lab_pin.sym} 660 1440 0 0 {name=l350 sig_type=std_logic lab=en}
N 740 1440 780 1440 {lab=vdd}
C {lab_pin.sym} 780 1440 0 1 {name=l352 sig_type=std_logic lab=vdd}
T {disable park} 660 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1440 0 0 {name=MIP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 1410 1160 1380 {lab=vdd}
C {lab_pin.sym} 1160 1380 0 1 {name=l354 sig_type=std_logic lab=vdd}
N 1160 1470 1160 1500 {lab=enb}
C {lab_pin.sym} 1160 1500 0 1 {name=l356 sig_type=std_logic lab=enb}
N 1120 1440 1080 1440 {lab=en}
C {lab_pin.sym} 1080 1440 0 0 {name=l358 sig_type=std_logic lab=en}
N 1160 1440 1200 1440 {lab=vdd}
C {lab_pin.sym} 1200 1440 0 1 {name=l360 sig_type=std_logic lab=vdd}
T {inverter, long for low leakage} 1080 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MIN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 1410 1580 1380 {lab=enb}
C {lab_pin.sym} 1580 1380 0 1 {name=l362 sig_type=std_logic lab=enb}
N 1580 1470 1580 1500 {lab=vss}
C {lab_pin.sym} 1580 1500 0 1 {name=l364 sig_type=std_logic lab=vss}
N 1540 1440 1500 1440 {lab=en}
C {lab_pin.sym} 1500 1440 0 0 {name=l366 sig_type=std_logic lab=en}
N 1580 1440 1620 1440 {lab=vss}
C {lab_pin.sym} 1620 1440 0 1 {name=l368 sig_type=std_logic lab=vss}
T {inverter, long for low leakage} 1500 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1440 0 0 {name=MDG l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 1410 2000 1380 {lab=vgt}
C {lab_pin.sym} 2000 1380 0 1 {name=l370 sig_type=std_logic lab=vgt}
N 2000 1470 2000 1500 {lab=vss}
C {lab_pin.sym} 2000 1500 0 1 {name=l372 sig_type=std_logic lab=vss}
N 1960 1440 1920 1440 {lab=enb}
C {lab_pin.sym} 1920 1440 0 0 {name=l374 sig_type=std_logic lab=enb}
N 2000 1440 2040 1440 {lab=vss}
C {lab_pin.sym} 2040 1440 0 1 {name=l376 sig_type=std_logic lab=vss}
T {disable pull-down of the mirror gate} 1920 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1440 0 0 {name=MDI l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 1410 2420 1380 {lab=itrim}
C {lab_pin.sym} 2420 1380 0 1 {name=l378 sig_type=std_logic lab=itrim}
N 2420 1470 2420 1500 {lab=vgt}
C {lab_pin.sym} 2420 1500 0 1 {name=l380 sig_type=std_logic lab=vgt}
N 2380 1440 2340 1440 {lab=enb}
C {lab_pin.sym} 2340 1440 0 0 {name=l382 sig_type=std_logic lab=enb}
N 2420 1440 2460 1440 {lab=vss}
C {lab_pin.sym} 2460 1440 0 1 {name=l384 sig_type=std_logic lab=vss}
T {disable clamp, long for 0.1 nA off leakage at ff, 70 C} 2340 1520 0 0 0.2 0.2 {}
C {iopin.sym} -100 -800 0 0 {name=p0 lab=vdd}
C {iopin.sym} -100 -760 0 0 {name=p1 lab=vss}
C {ipin.sym} -100 -720 0 0 {name=p2 lab=en}
C {ipin.sym} -100 -680 0 0 {name=p3 lab=itrim}
C {opin.sym} -100 -640 0 0 {name=p4 lab=iset}
C {ipin.sym} -100 -600 0 0 {name=p5 lab=vcn}
C {ipin.sym} -100 -560 0 0 {name=p6 lab=trim0}
C {ipin.sym} -100 -520 0 0 {name=p7 lab=trim1}
C {ipin.sym} -100 -480 0 0 {name=p8 lab=trim2}
C {ipin.sym} -100 -440 0 0 {name=p9 lab=trim3}
C {ipin.sym} -100 -400 0 0 {name=p10 lab=trim4}
C {ipin.sym} -100 -360 0 0 {name=p11 lab=trim5}
T {fb_trim: 6-bit binary-weighted NMOS trim mirror, I_T = I_C (56 + code) / 35, 125 nA at code 31.5 for I_C = 50 nA} -100 -1240 0 0 0.3 0.3 {}
T {Unit mirror 0.3u/20u at 1.43 nA, cascode unit 0.3u/10u, both repeated with ng; trim5 is the MSB (32 units)} -100 -1210 0 0 0.3 0.3 {}
T {The input closes through follower MF because the unit V_GS (0.13 V at tt, 0.045 V at ff 70 C) is below the cascode drain} -100 -1180 0 0 0.3 0.3 {}
T {MX raises the follower current where the unit V_GS falls below a leg's drain (rd), so itrim tracks the cascode drains instead of V_GS} -100 -1150 0 0 0.3 0.3 {}
T {MK sets the dominant pole at itrim; without it the loop through the mirror gate capacitance oscillates} -100 -1120 0 0 0.3 0.3 {}
T {An off leg is parked at vdd by its PMOS, so its switch sees negative V_GS and the leg current returns to vdd} -100 -1090 0 0 0.3 0.3 {}
T {en low: the base and input switches open, vgt and itrim are pulled to vss, and every mirror drain is parked at vdd so no cascode conducts from iset} -100 -1060 0 0 0.3 0.3 {}
