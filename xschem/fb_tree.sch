v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MPM l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -830 320 -860 {lab=vdd}
C {lab_pin.sym} 320 -860 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 320 -770 320 -740 {lab=iset}
C {lab_pin.sym} 320 -740 0 1 {name=l2 sig_type=std_logic lab=iset}
N 280 -800 240 -800 {lab=iset}
C {lab_pin.sym} 240 -800 0 0 {name=l3 sig_type=std_logic lab=iset}
N 320 -800 360 -800 {lab=vdd}
C {lab_pin.sym} 360 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {master diode, 1 unit at I_T, no
cascode} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -800 0 0 {name=MPK l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -830 740 -860 {lab=vdd}
C {lab_pin.sym} 740 -860 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 740 -770 740 -740 {lab=pk}
C {lab_pin.sym} 740 -740 0 1 {name=l6 sig_type=std_logic lab=pk}
N 700 -800 660 -800 {lab=iset}
C {lab_pin.sym} 660 -800 0 0 {name=l7 sig_type=std_logic lab=iset}
N 740 -800 780 -800 {lab=vdd}
C {lab_pin.sym} 780 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {copy for the NMOS master, 1 unit} 660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -800 0 0 {name=MPCK l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -830 1160 -860 {lab=pk}
C {lab_pin.sym} 1160 -860 0 1 {name=l9 sig_type=std_logic lab=pk}
N 1160 -770 1160 -740 {lab=tn}
C {lab_pin.sym} 1160 -740 0 1 {name=l10 sig_type=std_logic lab=tn}
N 1120 -800 1080 -800 {lab=vcp}
C {lab_pin.sym} 1080 -800 0 0 {name=l11 sig_type=std_logic lab=vcp}
N 1160 -800 1200 -800 {lab=vdd}
C {lab_pin.sym} 1200 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {copy cascode, source cascode
density} 1080 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -800 0 0 {name=MPR l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -830 1580 -860 {lab=vdd}
C {lab_pin.sym} 1580 -860 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1580 -770 1580 -740 {lab=pr}
C {lab_pin.sym} 1580 -740 0 1 {name=l14 sig_type=std_logic lab=pr}
N 1540 -800 1500 -800 {lab=iset}
C {lab_pin.sym} 1500 -800 0 0 {name=l15 sig_type=std_logic lab=iset}
N 1580 -800 1620 -800 {lab=vdd}
C {lab_pin.sym} 1620 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {quarter unit for the vcas
generator} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -800 0 0 {name=MPCR l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -830 2000 -860 {lab=pr}
C {lab_pin.sym} 2000 -860 0 1 {name=l17 sig_type=std_logic lab=pr}
N 2000 -770 2000 -740 {lab=vcas}
C {lab_pin.sym} 2000 -740 0 1 {name=l18 sig_type=std_logic lab=vcas}
N 1960 -800 1920 -800 {lab=vcp}
C {lab_pin.sym} 1920 -800 0 0 {name=l19 sig_type=std_logic lab=vcp}
N 2000 -800 2040 -800 {lab=vdd}
C {lab_pin.sym} 2040 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {quarter cascode} 1920 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MPEI l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -830 2420 -860 {lab=vdd}
C {lab_pin.sym} 2420 -860 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 2420 -770 2420 -740 {lab=iset}
C {lab_pin.sym} 2420 -740 0 1 {name=l22 sig_type=std_logic lab=iset}
N 2380 -800 2340 -800 {lab=en}
C {lab_pin.sym} 2340 -800 0 0 {name=l23 sig_type=std_logic lab=en}
N 2420 -800 2460 -800 {lab=vdd}
C {lab_pin.sym} 2460 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {off: 0.04 nA at ff 70 C} 2340 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -800 0 0 {name=MPEC l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2840 -830 2840 -860 {lab=vdd}
C {lab_pin.sym} 2840 -860 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 2840 -770 2840 -740 {lab=vcp}
C {lab_pin.sym} 2840 -740 0 1 {name=l26 sig_type=std_logic lab=vcp}
N 2800 -800 2760 -800 {lab=en}
C {lab_pin.sym} 2760 -800 0 0 {name=l27 sig_type=std_logic lab=en}
N 2840 -800 2880 -800 {lab=vdd}
C {lab_pin.sym} 2880 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {as MPEI} 2760 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=MNCM l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -510 320 -540 {lab=tn}
C {lab_pin.sym} 320 -540 0 1 {name=l29 sig_type=std_logic lab=tn}
N 320 -450 320 -420 {lab=nm}
C {lab_pin.sym} 320 -420 0 1 {name=l30 sig_type=std_logic lab=nm}
N 280 -480 240 -480 {lab=vcas}
C {lab_pin.sym} 240 -480 0 0 {name=l31 sig_type=std_logic lab=vcas}
N 320 -480 360 -480 {lab=vss}
C {lab_pin.sym} 360 -480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {sink cascode density} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -480 0 0 {name=MNM l=11u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -510 740 -540 {lab=nm}
C {lab_pin.sym} 740 -540 0 1 {name=l33 sig_type=std_logic lab=nm}
N 740 -450 740 -420 {lab=vss}
C {lab_pin.sym} 740 -420 0 1 {name=l34 sig_type=std_logic lab=vss}
N 700 -480 660 -480 {lab=vgnm}
C {lab_pin.sym} 660 -480 0 0 {name=l35 sig_type=std_logic lab=vgnm}
N 740 -480 780 -480 {lab=vss}
C {lab_pin.sym} 780 -480 0 1 {name=l36 sig_type=std_logic lab=vss}
T {master, 1 unit, at the sinks' V_DS} 660 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -480 0 0 {name=MNF l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -510 1160 -540 {lab=vdd}
C {lab_pin.sym} 1160 -540 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 1160 -450 1160 -420 {lab=vgnm}
C {lab_pin.sym} 1160 -420 0 1 {name=l38 sig_type=std_logic lab=vgnm}
N 1120 -480 1080 -480 {lab=tn}
C {lab_pin.sym} 1080 -480 0 0 {name=l39 sig_type=std_logic lab=tn}
N 1160 -480 1200 -480 {lab=vss}
C {lab_pin.sym} 1200 -480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {weak follower, lifts tn clear of
MNCM's V_DSsat} 1080 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -480 0 0 {name=MNFB l=11u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -510 1580 -540 {lab=vgnm}
C {lab_pin.sym} 1580 -540 0 1 {name=l41 sig_type=std_logic lab=vgnm}
N 1580 -450 1580 -420 {lab=vss}
C {lab_pin.sym} 1580 -420 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1540 -480 1500 -480 {lab=vgnm}
C {lab_pin.sym} 1500 -480 0 0 {name=l43 sig_type=std_logic lab=vgnm}
N 1580 -480 1620 -480 {lab=vss}
C {lab_pin.sym} 1620 -480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {follower bias, 26 nA at typical} 1500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -480 0 0 {name=MNCR l=4u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -510 2000 -540 {lab=vcas}
C {lab_pin.sym} 2000 -540 0 1 {name=l45 sig_type=std_logic lab=vcas}
N 2000 -450 2000 -420 {lab=nr}
C {lab_pin.sym} 2000 -420 0 1 {name=l46 sig_type=std_logic lab=nr}
N 1960 -480 1920 -480 {lab=vcas}
C {lab_pin.sym} 1920 -480 0 0 {name=l47 sig_type=std_logic lab=vcas}
N 2000 -480 2040 -480 {lab=vss}
C {lab_pin.sym} 2040 -480 0 1 {name=l48 sig_type=std_logic lab=vss}
T {sink cascode density} 1920 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=MNAR l=31u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -510 2420 -540 {lab=nr}
C {lab_pin.sym} 2420 -540 0 1 {name=l49 sig_type=std_logic lab=nr}
N 2420 -450 2420 -420 {lab=vss}
C {lab_pin.sym} 2420 -420 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2380 -480 2340 -480 {lab=vcas}
C {lab_pin.sym} 2340 -480 0 0 {name=l51 sig_type=std_logic lab=vcas}
N 2420 -480 2460 -480 {lab=vss}
C {lab_pin.sym} 2460 -480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {weak triode, nr near 180 mV at
every corner} 2340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -480 0 0 {name=MPIV l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2840 -510 2840 -540 {lab=vdd}
C {lab_pin.sym} 2840 -540 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 2840 -450 2840 -420 {lab=enb}
C {lab_pin.sym} 2840 -420 0 1 {name=l54 sig_type=std_logic lab=enb}
N 2800 -480 2760 -480 {lab=en}
C {lab_pin.sym} 2760 -480 0 0 {name=l55 sig_type=std_logic lab=en}
N 2840 -480 2880 -480 {lab=vdd}
C {lab_pin.sym} 2880 -480 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {long for low leakage} 2760 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -480 0 0 {name=MNIV l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3260 -510 3260 -540 {lab=enb}
C {lab_pin.sym} 3260 -540 0 1 {name=l57 sig_type=std_logic lab=enb}
N 3260 -450 3260 -420 {lab=vss}
C {lab_pin.sym} 3260 -420 0 1 {name=l58 sig_type=std_logic lab=vss}
N 3220 -480 3180 -480 {lab=en}
C {lab_pin.sym} 3180 -480 0 0 {name=l59 sig_type=std_logic lab=en}
N 3260 -480 3300 -480 {lab=vss}
C {lab_pin.sym} 3300 -480 0 1 {name=l60 sig_type=std_logic lab=vss}
T {long for low leakage} 3180 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 -480 0 0 {name=MNEG l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3680 -510 3680 -540 {lab=vgnm}
C {lab_pin.sym} 3680 -540 0 1 {name=l61 sig_type=std_logic lab=vgnm}
N 3680 -450 3680 -420 {lab=vss}
C {lab_pin.sym} 3680 -420 0 1 {name=l62 sig_type=std_logic lab=vss}
N 3640 -480 3600 -480 {lab=enb}
C {lab_pin.sym} 3600 -480 0 0 {name=l63 sig_type=std_logic lab=enb}
N 3680 -480 3720 -480 {lab=vss}
C {lab_pin.sym} 3720 -480 0 1 {name=l64 sig_type=std_logic lab=vss}
T {leak lands on the follower, not on
a sink} 3600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MNLNA l=11u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -190 320 -220 {lab=nlna}
C {lab_pin.sym} 320 -220 0 1 {name=l65 sig_type=std_logic lab=nlna}
N 320 -130 320 -100 {lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l66 sig_type=std_logic lab=vss}
N 280 -160 240 -160 {lab=vgnm}
C {lab_pin.sym} 240 -160 0 0 {name=l67 sig_type=std_logic lab=vgnm}
N 320 -160 360 -160 {lab=vss}
C {lab_pin.sym} 360 -160 0 1 {name=l68 sig_type=std_logic lab=vss}
T {2 units, 154 um2, short enough
that vgnm settles fast} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=MNCLNA l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -190 740 -220 {lab=isnk_lna}
C {lab_pin.sym} 740 -220 0 1 {name=l69 sig_type=std_logic lab=isnk_lna}
N 740 -130 740 -100 {lab=nlna}
C {lab_pin.sym} 740 -100 0 1 {name=l70 sig_type=std_logic lab=nlna}
N 700 -160 660 -160 {lab=vcas}
C {lab_pin.sym} 660 -160 0 0 {name=l71 sig_type=std_logic lab=vcas}
N 740 -160 780 -160 {lab=vss}
C {lab_pin.sym} 780 -160 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W/L 2 per unit} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -160 0 0 {name=MPDLNA l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 -190 1160 -220 {lab=vdd}
C {lab_pin.sym} 1160 -220 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 1160 -130 1160 -100 {lab=nlna}
C {lab_pin.sym} 1160 -100 0 1 {name=l74 sig_type=std_logic lab=nlna}
N 1120 -160 1080 -160 {lab=en}
C {lab_pin.sym} 1080 -160 0 0 {name=l75 sig_type=std_logic lab=en}
N 1160 -160 1200 -160 {lab=vdd}
C {lab_pin.sym} 1200 -160 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {lifts nlna when off, since a sink
leaks 8 nA at ff 70 C with its
gate at vss} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -160 0 0 {name=MNMIX l=11u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -190 1580 -220 {lab=nmix}
C {lab_pin.sym} 1580 -220 0 1 {name=l77 sig_type=std_logic lab=nmix}
N 1580 -130 1580 -100 {lab=vss}
C {lab_pin.sym} 1580 -100 0 1 {name=l78 sig_type=std_logic lab=vss}
N 1540 -160 1500 -160 {lab=vgnm}
C {lab_pin.sym} 1500 -160 0 0 {name=l79 sig_type=std_logic lab=vgnm}
N 1580 -160 1620 -160 {lab=vss}
C {lab_pin.sym} 1620 -160 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as MNLNA} 1500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -160 0 0 {name=MNCMIX l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -190 2000 -220 {lab=isnk_mix}
C {lab_pin.sym} 2000 -220 0 1 {name=l81 sig_type=std_logic lab=isnk_mix}
N 2000 -130 2000 -100 {lab=nmix}
C {lab_pin.sym} 2000 -100 0 1 {name=l82 sig_type=std_logic lab=nmix}
N 1960 -160 1920 -160 {lab=vcas}
C {lab_pin.sym} 1920 -160 0 0 {name=l83 sig_type=std_logic lab=vcas}
N 2000 -160 2040 -160 {lab=vss}
C {lab_pin.sym} 2040 -160 0 1 {name=l84 sig_type=std_logic lab=vss}
T {as MNCLNA} 1920 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -160 0 0 {name=MPDMIX l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -190 2420 -220 {lab=vdd}
C {lab_pin.sym} 2420 -220 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 2420 -130 2420 -100 {lab=nmix}
C {lab_pin.sym} 2420 -100 0 1 {name=l86 sig_type=std_logic lab=nmix}
N 2380 -160 2340 -160 {lab=en}
C {lab_pin.sym} 2340 -160 0 0 {name=l87 sig_type=std_logic lab=en}
N 2420 -160 2460 -160 {lab=vdd}
C {lab_pin.sym} 2460 -160 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {as MPDLNA} 2340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MNVCO l=11u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 130 320 100 {lab=nvco}
C {lab_pin.sym} 320 100 0 1 {name=l89 sig_type=std_logic lab=nvco}
N 320 190 320 220 {lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l90 sig_type=std_logic lab=vss}
N 280 160 240 160 {lab=vgnm}
C {lab_pin.sym} 240 160 0 0 {name=l91 sig_type=std_logic lab=vgnm}
N 320 160 360 160 {lab=vss}
C {lab_pin.sym} 360 160 0 1 {name=l92 sig_type=std_logic lab=vss}
T {as MNLNA} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MNCVCO l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 130 740 100 {lab=isnk_vco}
C {lab_pin.sym} 740 100 0 1 {name=l93 sig_type=std_logic lab=isnk_vco}
N 740 190 740 220 {lab=nvco}
C {lab_pin.sym} 740 220 0 1 {name=l94 sig_type=std_logic lab=nvco}
N 700 160 660 160 {lab=vcas}
C {lab_pin.sym} 660 160 0 0 {name=l95 sig_type=std_logic lab=vcas}
N 740 160 780 160 {lab=vss}
C {lab_pin.sym} 780 160 0 1 {name=l96 sig_type=std_logic lab=vss}
T {as MNCLNA} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 160 0 0 {name=MPDVCO l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 130 1160 100 {lab=vdd}
C {lab_pin.sym} 1160 100 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 1160 190 1160 220 {lab=nvco}
C {lab_pin.sym} 1160 220 0 1 {name=l98 sig_type=std_logic lab=nvco}
N 1120 160 1080 160 {lab=en}
C {lab_pin.sym} 1080 160 0 0 {name=l99 sig_type=std_logic lab=en}
N 1160 160 1200 160 {lab=vdd}
C {lab_pin.sym} 1200 160 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as MPDLNA} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=MNBB l=11u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 130 1580 100 {lab=nbb}
C {lab_pin.sym} 1580 100 0 1 {name=l101 sig_type=std_logic lab=nbb}
N 1580 190 1580 220 {lab=vss}
C {lab_pin.sym} 1580 220 0 1 {name=l102 sig_type=std_logic lab=vss}
N 1540 160 1500 160 {lab=vgnm}
C {lab_pin.sym} 1500 160 0 0 {name=l103 sig_type=std_logic lab=vgnm}
N 1580 160 1620 160 {lab=vss}
C {lab_pin.sym} 1620 160 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as MNLNA} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 160 0 0 {name=MNCBB l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 130 2000 100 {lab=isnk_bb}
C {lab_pin.sym} 2000 100 0 1 {name=l105 sig_type=std_logic lab=isnk_bb}
N 2000 190 2000 220 {lab=nbb}
C {lab_pin.sym} 2000 220 0 1 {name=l106 sig_type=std_logic lab=nbb}
N 1960 160 1920 160 {lab=vcas}
C {lab_pin.sym} 1920 160 0 0 {name=l107 sig_type=std_logic lab=vcas}
N 2000 160 2040 160 {lab=vss}
C {lab_pin.sym} 2040 160 0 1 {name=l108 sig_type=std_logic lab=vss}
T {as MNCLNA} 1920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 160 0 0 {name=MPDBB l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 130 2420 100 {lab=vdd}
C {lab_pin.sym} 2420 100 0 1 {name=l109 sig_type=std_logic lab=vdd}
N 2420 190 2420 220 {lab=nbb}
C {lab_pin.sym} 2420 220 0 1 {name=l110 sig_type=std_logic lab=nbb}
N 2380 160 2340 160 {lab=en}
C {lab_pin.sym} 2340 160 0 0 {name=l111 sig_type=std_logic lab=en}
N 2420 160 2460 160 {lab=vdd}
C {lab_pin.sym} 2460 160 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {as MPDLNA} 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=MPLNA l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 450 320 420 {lab=vdd}
C {lab_pin.sym} 320 420 0 1 {name=l113 sig_type=std_logic lab=vdd}
N 320 510 320 540 {lab=plna}
C {lab_pin.sym} 320 540 0 1 {name=l114 sig_type=std_logic lab=plna}
N 280 480 240 480 {lab=iset}
C {lab_pin.sym} 240 480 0 0 {name=l115 sig_type=std_logic lab=iset}
N 320 480 360 480 {lab=vdd}
C {lab_pin.sym} 360 480 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {2 units, 160 um2 for matching} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MPCLNA l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 450 740 420 {lab=plna}
C {lab_pin.sym} 740 420 0 1 {name=l117 sig_type=std_logic lab=plna}
N 740 510 740 540 {lab=isrc_lna}
C {lab_pin.sym} 740 540 0 1 {name=l118 sig_type=std_logic lab=isrc_lna}
N 700 480 660 480 {lab=vcp}
C {lab_pin.sym} 660 480 0 0 {name=l119 sig_type=std_logic lab=vcp}
N 740 480 780 480 {lab=vdd}
C {lab_pin.sym} 780 480 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {2 cascode units} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 480 0 0 {name=MPMIX l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 450 1160 420 {lab=vdd}
C {lab_pin.sym} 1160 420 0 1 {name=l121 sig_type=std_logic lab=vdd}
N 1160 510 1160 540 {lab=pmix}
C {lab_pin.sym} 1160 540 0 1 {name=l122 sig_type=std_logic lab=pmix}
N 1120 480 1080 480 {lab=iset}
C {lab_pin.sym} 1080 480 0 0 {name=l123 sig_type=std_logic lab=iset}
N 1160 480 1200 480 {lab=vdd}
C {lab_pin.sym} 1200 480 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {as MPLNA} 1080 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=MPCMIX l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 450 1580 420 {lab=pmix}
C {lab_pin.sym} 1580 420 0 1 {name=l125 sig_type=std_logic lab=pmix}
N 1580 510 1580 540 {lab=isrc_mix}
C {lab_pin.sym} 1580 540 0 1 {name=l126 sig_type=std_logic lab=isrc_mix}
N 1540 480 1500 480 {lab=vcp}
C {lab_pin.sym} 1500 480 0 0 {name=l127 sig_type=std_logic lab=vcp}
N 1580 480 1620 480 {lab=vdd}
C {lab_pin.sym} 1620 480 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {as MPCLNA} 1500 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPVCO l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 770 320 740 {lab=vdd}
C {lab_pin.sym} 320 740 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 320 830 320 860 {lab=pvco}
C {lab_pin.sym} 320 860 0 1 {name=l130 sig_type=std_logic lab=pvco}
N 280 800 240 800 {lab=iset}
C {lab_pin.sym} 240 800 0 0 {name=l131 sig_type=std_logic lab=iset}
N 320 800 360 800 {lab=vdd}
C {lab_pin.sym} 360 800 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as MPLNA} 240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPCVCO l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 770 740 740 {lab=pvco}
C {lab_pin.sym} 740 740 0 1 {name=l133 sig_type=std_logic lab=pvco}
N 740 830 740 860 {lab=isrc_vco}
C {lab_pin.sym} 740 860 0 1 {name=l134 sig_type=std_logic lab=isrc_vco}
N 700 800 660 800 {lab=vcp}
C {lab_pin.sym} 660 800 0 0 {name=l135 sig_type=std_logic lab=vcp}
N 740 800 780 800 {lab=vdd}
C {lab_pin.sym} 780 800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {as MPCLNA} 660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 800 0 0 {name=MPBB l=10u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1160 770 1160 740 {lab=vdd}
C {lab_pin.sym} 1160 740 0 1 {name=l137 sig_type=std_logic lab=vdd}
N 1160 830 1160 860 {lab=pbb}
C {lab_pin.sym} 1160 860 0 1 {name=l138 sig_type=std_logic lab=pbb}
N 1120 800 1080 800 {lab=iset}
C {lab_pin.sym} 1080 800 0 0 {name=l139 sig_type=std_logic lab=iset}
N 1160 800 1200 800 {lab=vdd}
C {lab_pin.sym} 1200 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {as MPLNA} 1080 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MPCBB l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 770 1580 740 {lab=pbb}
C {lab_pin.sym} 1580 740 0 1 {name=l141 sig_type=std_logic lab=pbb}
N 1580 830 1580 860 {lab=isrc_bb}
C {lab_pin.sym} 1580 860 0 1 {name=l142 sig_type=std_logic lab=isrc_bb}
N 1540 800 1500 800 {lab=vcp}
C {lab_pin.sym} 1500 800 0 0 {name=l143 sig_type=std_logic lab=vcp}
N 1580 800 1620 800 {lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {as MPCLNA} 1500 880 0 0 0.2 0.2 {}
C {iopin.sym} -100 -800 0 0 {name=p0 lab=vdd}
C {iopin.sym} -100 -760 0 0 {name=p1 lab=vss}
C {ipin.sym} -100 -720 0 0 {name=p2 lab=en}
C {iopin.sym} -100 -680 0 0 {name=p3 lab=iset}
C {ipin.sym} -100 -640 0 0 {name=p4 lab=vcp}
C {opin.sym} -100 -600 0 0 {name=p5 lab=isnk_lna}
C {opin.sym} -100 -560 0 0 {name=p6 lab=isnk_mix}
C {opin.sym} -100 -520 0 0 {name=p7 lab=isnk_vco}
C {opin.sym} -100 -480 0 0 {name=p8 lab=isnk_bb}
C {opin.sym} -100 -440 0 0 {name=p9 lab=isrc_lna}
C {opin.sym} -100 -400 0 0 {name=p10 lab=isrc_mix}
C {opin.sym} -100 -360 0 0 {name=p11 lab=isrc_vco}
C {opin.sym} -100 -320 0 0 {name=p12 lab=isrc_bb}
C {sg13g2_pr/cap_cmim.sym} 3240 -800 0 0 {name=CF model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 3240 -830 3240 -860 {lab=tn}
C {lab_pin.sym} 3240 -860 0 1 {name=l145 sig_type=std_logic lab=tn}
N 3240 -770 3240 -740 {lab=vgnm}
C {lab_pin.sym} 3240 -740 0 1 {name=l146 sig_type=std_logic lab=vgnm}
T {0.49 pF across MNF} 3180 -720 0 0 0.2 0.2 {}
T {fb_tree: 125 nA in at iset, four 250 nA sinks and four 250 nA sources out, en high enables} -100 -1400 0 0 0.3 0.3 {}
T {Mirror units carry 125 nA: PMOS 8u/10u, NMOS 7u/11u. The PMOS master is a plain diode because a
cascoded one needs more than its V_SG at ff and 70 C.} -100 -1340 0 0 0.3 0.3 {}
T {The NMOS master runs at the sinks' V_DS under its own cascode, and the follower MNF closes its loop
from tn, so the master's gate need not clear a cascode. CF carries tn past the weak follower onto
the sinks' gate line at high frequency, which keeps the loop's phase margin above 70 degrees.} -100 -1235 0 0 0.3 0.3 {}
T {MNCR over MNAR sets vcas from a quarter-unit copy of the trimmed current, so every sink mirror sits
near 180 mV whatever the corner.} -100 -1070 0 0 0.3 0.3 {}
T {en low: MPEI and MPEC pull iset and vcp to vdd, MNEG pulls vgnm to vss, and MPD* lift each sink's
mirror drain so the sink cascodes cut off.} -100 -965 0 0 0.3 0.3 {}
