v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MPM l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -830 320 -860 {lab=vdd}
C {lab_pin.sym} 320 -860 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 320 -770 320 -740 {lab=pm}
C {lab_pin.sym} 320 -740 0 1 {name=l10 sig_type=std_logic lab=pm}
N 280 -800 240 -800 {lab=iset}
C {lab_pin.sym} 240 -800 0 0 {name=l12 sig_type=std_logic lab=iset}
N 320 -800 360 -800 {lab=vdd}
C {lab_pin.sym} 360 -800 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {master, 1 unit at I_T} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -800 0 0 {name=MPCM l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -830 740 -860 {lab=pm}
C {lab_pin.sym} 740 -860 0 1 {name=l18 sig_type=std_logic lab=pm}
N 740 -770 740 -740 {lab=iset}
C {lab_pin.sym} 740 -740 0 1 {name=l20 sig_type=std_logic lab=iset}
N 700 -800 660 -800 {lab=vcp}
C {lab_pin.sym} 660 -800 0 0 {name=l22 sig_type=std_logic lab=vcp}
N 740 -800 780 -800 {lab=vdd}
C {lab_pin.sym} 780 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {master cascode, same density as the source cascodes} 660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -800 0 0 {name=MPK l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -830 1160 -860 {lab=vdd}
C {lab_pin.sym} 1160 -860 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 1160 -770 1160 -740 {lab=pk}
C {lab_pin.sym} 1160 -740 0 1 {name=l30 sig_type=std_logic lab=pk}
N 1120 -800 1080 -800 {lab=iset}
C {lab_pin.sym} 1080 -800 0 0 {name=l32 sig_type=std_logic lab=iset}
N 1160 -800 1200 -800 {lab=vdd}
C {lab_pin.sym} 1200 -800 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {copy for the NMOS side, 1 unit} 1080 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -800 0 0 {name=MPCK l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -830 1580 -860 {lab=pk}
C {lab_pin.sym} 1580 -860 0 1 {name=l38 sig_type=std_logic lab=pk}
N 1580 -770 1580 -740 {lab=vcas}
C {lab_pin.sym} 1580 -740 0 1 {name=l40 sig_type=std_logic lab=vcas}
N 1540 -800 1500 -800 {lab=vcp}
C {lab_pin.sym} 1500 -800 0 0 {name=l42 sig_type=std_logic lab=vcp}
N 1580 -800 1620 -800 {lab=vdd}
C {lab_pin.sym} 1620 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {copy cascode, as MPCM} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -800 0 0 {name=MNCM l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -830 2000 -860 {lab=vcas}
C {lab_pin.sym} 2000 -860 0 1 {name=l48 sig_type=std_logic lab=vcas}
N 2000 -770 2000 -740 {lab=vgnm}
C {lab_pin.sym} 2000 -740 0 1 {name=l50 sig_type=std_logic lab=vgnm}
N 1960 -800 1920 -800 {lab=vcas}
C {lab_pin.sym} 1920 -800 0 0 {name=l52 sig_type=std_logic lab=vcas}
N 2000 -800 2040 -800 {lab=vss}
C {lab_pin.sym} 2040 -800 0 1 {name=l54 sig_type=std_logic lab=vss}
T {3 fingers against 4 per sink cascode at twice the current, so the lower density offsets the sink cascodes' DIBL at their higher V_DS} 1920 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=MNM l=22u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -830 2420 -860 {lab=vgnm}
C {lab_pin.sym} 2420 -860 0 1 {name=l58 sig_type=std_logic lab=vgnm}
N 2420 -770 2420 -740 {lab=vss}
C {lab_pin.sym} 2420 -740 0 1 {name=l60 sig_type=std_logic lab=vss}
N 2380 -800 2340 -800 {lab=vgnm}
C {lab_pin.sym} 2340 -800 0 0 {name=l62 sig_type=std_logic lab=vgnm}
N 2420 -800 2460 -800 {lab=vss}
C {lab_pin.sym} 2460 -800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {master, 1 unit, 154 um2} 2340 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=MNLNA l=22u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -510 320 -540 {lab=nlna}
C {lab_pin.sym} 320 -540 0 1 {name=l68 sig_type=std_logic lab=nlna}
N 320 -450 320 -420 {lab=vss}
C {lab_pin.sym} 320 -420 0 1 {name=l70 sig_type=std_logic lab=vss}
N 280 -480 240 -480 {lab=vgnm}
C {lab_pin.sym} 240 -480 0 0 {name=l72 sig_type=std_logic lab=vgnm}
N 320 -480 360 -480 {lab=vss}
C {lab_pin.sym} 360 -480 0 1 {name=l74 sig_type=std_logic lab=vss}
T {2 units for 250 nA, 308 um2 for matching} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -480 0 0 {name=MNCLNA l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -510 740 -540 {lab=isnk_lna}
C {lab_pin.sym} 740 -540 0 1 {name=l78 sig_type=std_logic lab=isnk_lna}
N 740 -450 740 -420 {lab=nlna}
C {lab_pin.sym} 740 -420 0 1 {name=l80 sig_type=std_logic lab=nlna}
N 700 -480 660 -480 {lab=vcas}
C {lab_pin.sym} 660 -480 0 0 {name=l82 sig_type=std_logic lab=vcas}
N 740 -480 780 -480 {lab=vss}
C {lab_pin.sym} 780 -480 0 1 {name=l84 sig_type=std_logic lab=vss}
T {W/L of 2 per unit, dense enough that the MNCM diode keeps about 80 mV of V_DS at ff 70 C} 660 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -480 0 0 {name=MNMIX l=22u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -510 1160 -540 {lab=nmix}
C {lab_pin.sym} 1160 -540 0 1 {name=l88 sig_type=std_logic lab=nmix}
N 1160 -450 1160 -420 {lab=vss}
C {lab_pin.sym} 1160 -420 0 1 {name=l90 sig_type=std_logic lab=vss}
N 1120 -480 1080 -480 {lab=vgnm}
C {lab_pin.sym} 1080 -480 0 0 {name=l92 sig_type=std_logic lab=vgnm}
N 1160 -480 1200 -480 {lab=vss}
C {lab_pin.sym} 1200 -480 0 1 {name=l94 sig_type=std_logic lab=vss}
T {as MNLNA} 1080 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -480 0 0 {name=MNCMIX l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -510 1580 -540 {lab=isnk_mix}
C {lab_pin.sym} 1580 -540 0 1 {name=l98 sig_type=std_logic lab=isnk_mix}
N 1580 -450 1580 -420 {lab=nmix}
C {lab_pin.sym} 1580 -420 0 1 {name=l100 sig_type=std_logic lab=nmix}
N 1540 -480 1500 -480 {lab=vcas}
C {lab_pin.sym} 1500 -480 0 0 {name=l102 sig_type=std_logic lab=vcas}
N 1580 -480 1620 -480 {lab=vss}
C {lab_pin.sym} 1620 -480 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as MNCLNA} 1500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -480 0 0 {name=MNVCO l=22u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -510 2000 -540 {lab=nvco}
C {lab_pin.sym} 2000 -540 0 1 {name=l108 sig_type=std_logic lab=nvco}
N 2000 -450 2000 -420 {lab=vss}
C {lab_pin.sym} 2000 -420 0 1 {name=l110 sig_type=std_logic lab=vss}
N 1960 -480 1920 -480 {lab=vgnm}
C {lab_pin.sym} 1920 -480 0 0 {name=l112 sig_type=std_logic lab=vgnm}
N 2000 -480 2040 -480 {lab=vss}
C {lab_pin.sym} 2040 -480 0 1 {name=l114 sig_type=std_logic lab=vss}
T {as MNLNA} 1920 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=MNCVCO l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -510 2420 -540 {lab=isnk_vco}
C {lab_pin.sym} 2420 -540 0 1 {name=l118 sig_type=std_logic lab=isnk_vco}
N 2420 -450 2420 -420 {lab=nvco}
C {lab_pin.sym} 2420 -420 0 1 {name=l120 sig_type=std_logic lab=nvco}
N 2380 -480 2340 -480 {lab=vcas}
C {lab_pin.sym} 2340 -480 0 0 {name=l122 sig_type=std_logic lab=vcas}
N 2420 -480 2460 -480 {lab=vss}
C {lab_pin.sym} 2460 -480 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as MNCLNA} 2340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MNBB l=22u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -190 320 -220 {lab=nbb}
C {lab_pin.sym} 320 -220 0 1 {name=l128 sig_type=std_logic lab=nbb}
N 320 -130 320 -100 {lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l130 sig_type=std_logic lab=vss}
N 280 -160 240 -160 {lab=vgnm}
C {lab_pin.sym} 240 -160 0 0 {name=l132 sig_type=std_logic lab=vgnm}
N 320 -160 360 -160 {lab=vss}
C {lab_pin.sym} 360 -160 0 1 {name=l134 sig_type=std_logic lab=vss}
T {as MNLNA} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=MNCBB l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -190 740 -220 {lab=isnk_bb}
C {lab_pin.sym} 740 -220 0 1 {name=l138 sig_type=std_logic lab=isnk_bb}
N 740 -130 740 -100 {lab=nbb}
C {lab_pin.sym} 740 -100 0 1 {name=l140 sig_type=std_logic lab=nbb}
N 700 -160 660 -160 {lab=vcas}
C {lab_pin.sym} 660 -160 0 0 {name=l142 sig_type=std_logic lab=vcas}
N 740 -160 780 -160 {lab=vss}
C {lab_pin.sym} 780 -160 0 1 {name=l144 sig_type=std_logic lab=vss}
T {as MNCLNA} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -160 0 0 {name=MPLNA l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -190 1160 -220 {lab=vdd}
C {lab_pin.sym} 1160 -220 0 1 {name=l148 sig_type=std_logic lab=vdd}
N 1160 -130 1160 -100 {lab=plna}
C {lab_pin.sym} 1160 -100 0 1 {name=l150 sig_type=std_logic lab=plna}
N 1120 -160 1080 -160 {lab=iset}
C {lab_pin.sym} 1080 -160 0 0 {name=l152 sig_type=std_logic lab=iset}
N 1160 -160 1200 -160 {lab=vdd}
C {lab_pin.sym} 1200 -160 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {2 units for 250 nA, 160 um2 for matching} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -160 0 0 {name=MPCLNA l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -190 1580 -220 {lab=plna}
C {lab_pin.sym} 1580 -220 0 1 {name=l158 sig_type=std_logic lab=plna}
N 1580 -130 1580 -100 {lab=isrc_lna}
C {lab_pin.sym} 1580 -100 0 1 {name=l160 sig_type=std_logic lab=isrc_lna}
N 1540 -160 1500 -160 {lab=vcp}
C {lab_pin.sym} 1500 -160 0 0 {name=l162 sig_type=std_logic lab=vcp}
N 1580 -160 1620 -160 {lab=vdd}
C {lab_pin.sym} 1620 -160 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {2 cascode units, L = 2u for output resistance} 1500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -160 0 0 {name=MPMIX l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -190 2000 -220 {lab=vdd}
C {lab_pin.sym} 2000 -220 0 1 {name=l168 sig_type=std_logic lab=vdd}
N 2000 -130 2000 -100 {lab=pmix}
C {lab_pin.sym} 2000 -100 0 1 {name=l170 sig_type=std_logic lab=pmix}
N 1960 -160 1920 -160 {lab=iset}
C {lab_pin.sym} 1920 -160 0 0 {name=l172 sig_type=std_logic lab=iset}
N 2000 -160 2040 -160 {lab=vdd}
C {lab_pin.sym} 2040 -160 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {as MPLNA} 1920 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -160 0 0 {name=MPCMIX l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -190 2420 -220 {lab=pmix}
C {lab_pin.sym} 2420 -220 0 1 {name=l178 sig_type=std_logic lab=pmix}
N 2420 -130 2420 -100 {lab=isrc_mix}
C {lab_pin.sym} 2420 -100 0 1 {name=l180 sig_type=std_logic lab=isrc_mix}
N 2380 -160 2340 -160 {lab=vcp}
C {lab_pin.sym} 2340 -160 0 0 {name=l182 sig_type=std_logic lab=vcp}
N 2420 -160 2460 -160 {lab=vdd}
C {lab_pin.sym} 2460 -160 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {as MPCLNA} 2340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MPVCO l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 130 320 100 {lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l188 sig_type=std_logic lab=vdd}
N 320 190 320 220 {lab=pvco}
C {lab_pin.sym} 320 220 0 1 {name=l190 sig_type=std_logic lab=pvco}
N 280 160 240 160 {lab=iset}
C {lab_pin.sym} 240 160 0 0 {name=l192 sig_type=std_logic lab=iset}
N 320 160 360 160 {lab=vdd}
C {lab_pin.sym} 360 160 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {as MPLNA} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=MPCVCO l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 130 740 100 {lab=pvco}
C {lab_pin.sym} 740 100 0 1 {name=l198 sig_type=std_logic lab=pvco}
N 740 190 740 220 {lab=isrc_vco}
C {lab_pin.sym} 740 220 0 1 {name=l200 sig_type=std_logic lab=isrc_vco}
N 700 160 660 160 {lab=vcp}
C {lab_pin.sym} 660 160 0 0 {name=l202 sig_type=std_logic lab=vcp}
N 740 160 780 160 {lab=vdd}
C {lab_pin.sym} 780 160 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {as MPCLNA} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 160 0 0 {name=MPBB l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 130 1160 100 {lab=vdd}
C {lab_pin.sym} 1160 100 0 1 {name=l208 sig_type=std_logic lab=vdd}
N 1160 190 1160 220 {lab=pbb}
C {lab_pin.sym} 1160 220 0 1 {name=l210 sig_type=std_logic lab=pbb}
N 1120 160 1080 160 {lab=iset}
C {lab_pin.sym} 1080 160 0 0 {name=l212 sig_type=std_logic lab=iset}
N 1160 160 1200 160 {lab=vdd}
C {lab_pin.sym} 1200 160 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {as MPLNA} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=MPCBB l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 130 1580 100 {lab=pbb}
C {lab_pin.sym} 1580 100 0 1 {name=l218 sig_type=std_logic lab=pbb}
N 1580 190 1580 220 {lab=isrc_bb}
C {lab_pin.sym} 1580 220 0 1 {name=l220 sig_type=std_logic lab=isrc_bb}
N 1540 160 1500 160 {lab=vcp}
C {lab_pin.sym} 1500 160 0 0 {name=l222 sig_type=std_logic lab=vcp}
N 1580 160 1620 160 {lab=vdd}
C {lab_pin.sym} 1620 160 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {as MPCLNA} 1500 240 0 0 0.2 0.2 {}
C {iopin.sym} -100 -800 0 0 {name=p0 lab=vdd}
C {iopin.sym} -100 -760 0 0 {name=p1 lab=vss}
C {iopin.sym} -100 -720 0 0 {name=p2 lab=iset}
C {ipin.sym} -100 -680 0 0 {name=p3 lab=vcp}
C {opin.sym} -100 -640 0 0 {name=p4 lab=isnk_lna}
C {opin.sym} -100 -600 0 0 {name=p5 lab=isnk_mix}
C {opin.sym} -100 -560 0 0 {name=p6 lab=isnk_vco}
C {opin.sym} -100 -520 0 0 {name=p7 lab=isnk_bb}
C {opin.sym} -100 -480 0 0 {name=p8 lab=isrc_lna}
C {opin.sym} -100 -440 0 0 {name=p9 lab=isrc_mix}
C {opin.sym} -100 -400 0 0 {name=p10 lab=isrc_vco}
C {opin.sym} -100 -360 0 0 {name=p11 lab=isrc_bb}
T {fb_tree: bias distribution, 125 nA in at iset, four 250 nA sinks and four 250 nA sources out} -100 -1120 0 0 0.3 0.3 {}
T {Mirror units carry 125 nA: PMOS 8u/10u, NMOS two 3.5u/22u fingers. Masters and outputs use the same fingers, so every ratio is exact.} -100 -1090 0 0 0.3 0.3 {}
T {The NMOS master is a plain diode under a diode-connected cascode, which sets the sink cascode gate vcas. Each sink mirror then sits at V_DS = V_GS of the master.} -100 -1060 0 0 0.3 0.3 {}
T {The sinks do not take the shared vcn: with the master's V_GS near 0.2 V a wide-swing gate leaves a cascoded master in triode, below the sinks' V_DS.} -100 -1030 0 0 0.3 0.3 {}
