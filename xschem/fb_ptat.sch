v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MPE1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -830 320 -860 {lab=vdd}
C {lab_pin.sym} 320 -860 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 320 -770 320 -740 {lab=enb}
C {lab_pin.sym} 320 -740 0 1 {name=l2 sig_type=std_logic lab=enb}
N 280 -800 240 -800 {lab=en}
C {lab_pin.sym} 240 -800 0 0 {name=l3 sig_type=std_logic lab=en}
N 320 -800 360 -800 {lab=vdd}
C {lab_pin.sym} 360 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {enable NAND: thin-oxide pull-ups, so that enb follows vdd early in a ramp with en_ptat low; thick-oxide stack against leakage at ff, 70 C} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -800 0 0 {name=MPE2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -830 740 -860 {lab=vdd}
C {lab_pin.sym} 740 -860 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 740 -770 740 -740 {lab=enb}
C {lab_pin.sym} 740 -740 0 1 {name=l6 sig_type=std_logic lab=enb}
N 700 -800 660 -800 {lab=en_ptat}
C {lab_pin.sym} 660 -800 0 0 {name=l7 sig_type=std_logic lab=en_ptat}
N 740 -800 780 -800 {lab=vdd}
C {lab_pin.sym} 780 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {enable NAND: thin-oxide pull-ups, so that enb follows vdd early in a ramp with en_ptat low; thick-oxide stack against leakage at ff, 70 C} 660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -800 0 0 {name=MNE1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1160 -830 1160 -860 {lab=enb}
C {lab_pin.sym} 1160 -860 0 1 {name=l9 sig_type=std_logic lab=enb}
N 1160 -770 1160 -740 {lab=ne}
C {lab_pin.sym} 1160 -740 0 1 {name=l10 sig_type=std_logic lab=ne}
N 1120 -800 1080 -800 {lab=en}
C {lab_pin.sym} 1080 -800 0 0 {name=l11 sig_type=std_logic lab=en}
N 1160 -800 1200 -800 {lab=vss}
C {lab_pin.sym} 1200 -800 0 1 {name=l12 sig_type=std_logic lab=vss}
T {enable NAND: thin-oxide pull-ups, so that enb follows vdd early in a ramp with en_ptat low; thick-oxide stack against leakage at ff, 70 C} 1080 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -800 0 0 {name=MNE2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 -830 1580 -860 {lab=ne}
C {lab_pin.sym} 1580 -860 0 1 {name=l13 sig_type=std_logic lab=ne}
N 1580 -770 1580 -740 {lab=vss}
C {lab_pin.sym} 1580 -740 0 1 {name=l14 sig_type=std_logic lab=vss}
N 1540 -800 1500 -800 {lab=en_ptat}
C {lab_pin.sym} 1500 -800 0 0 {name=l15 sig_type=std_logic lab=en_ptat}
N 1580 -800 1620 -800 {lab=vss}
C {lab_pin.sym} 1620 -800 0 1 {name=l16 sig_type=std_logic lab=vss}
T {enable NAND: thin-oxide pull-ups, so that enb follows vdd early in a ramp with en_ptat low; thick-oxide stack against leakage at ff, 70 C} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -800 0 0 {name=MH l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2000 -830 2000 -860 {lab=vdd}
C {lab_pin.sym} 2000 -860 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 2000 -770 2000 -740 {lab=vddp}
C {lab_pin.sym} 2000 -740 0 1 {name=l18 sig_type=std_logic lab=vddp}
N 1960 -800 1920 -800 {lab=enb}
C {lab_pin.sym} 1920 -800 0 0 {name=l19 sig_type=std_logic lab=enb}
N 2000 -800 2040 -800 {lab=vdd}
C {lab_pin.sym} 2040 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {header, thick oxide, every branch hangs on vddp,
so enb high leaves only leakage} 1920 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -800 0 0 {name=MNG l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 -830 2420 -860 {lab=g}
C {lab_pin.sym} 2420 -860 0 1 {name=l21 sig_type=std_logic lab=g}
N 2420 -770 2420 -740 {lab=vss}
C {lab_pin.sym} 2420 -740 0 1 {name=l22 sig_type=std_logic lab=vss}
N 2380 -800 2340 -800 {lab=enb}
C {lab_pin.sym} 2340 -800 0 0 {name=l23 sig_type=std_logic lab=enb}
N 2420 -800 2460 -800 {lab=vss}
C {lab_pin.sym} 2460 -800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {pair gate held low while off, so MA
charges it from below at turn-on;
thick oxide for low leakage at ff, 70 C} 2340 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -800 0 0 {name=MPS l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2840 -830 2840 -860 {lab=pd}
C {lab_pin.sym} 2840 -860 0 1 {name=l301 sig_type=std_logic lab=pd}
N 2840 -770 2840 -740 {lab=nd}
C {lab_pin.sym} 2840 -740 0 1 {name=l302 sig_type=std_logic lab=nd}
N 2800 -800 2760 -800 {lab=enb}
C {lab_pin.sym} 2760 -800 0 0 {name=l303 sig_type=std_logic lab=enb}
N 2840 -800 2880 -800 {lab=vdd}
C {lab_pin.sym} 2880 -800 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {switch of the core copy, thick oxide} 2760 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -800 0 0 {name=MNV l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3260 -830 3260 -860 {lab=vddp}
C {lab_pin.sym} 3260 -860 0 1 {name=l310 sig_type=std_logic lab=vddp}
N 3260 -770 3260 -740 {lab=vss}
C {lab_pin.sym} 3260 -740 0 1 {name=l311 sig_type=std_logic lab=vss}
N 3220 -800 3180 -800 {lab=enb}
C {lab_pin.sym} 3180 -800 0 0 {name=l312 sig_type=std_logic lab=enb}
N 3260 -800 3300 -800 {lab=vss}
C {lab_pin.sym} 3300 -800 0 1 {name=l313 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 -800 0 0 {name=MNDB l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3680 -830 3680 -860 {lab=db}
C {lab_pin.sym} 3680 -860 0 1 {name=l314 sig_type=std_logic lab=db}
N 3680 -770 3680 -740 {lab=vss}
C {lab_pin.sym} 3680 -740 0 1 {name=l315 sig_type=std_logic lab=vss}
N 3640 -800 3600 -800 {lab=enb}
C {lab_pin.sym} 3600 -800 0 0 {name=l316 sig_type=std_logic lab=enb}
N 3680 -800 3720 -800 {lab=vss}
C {lab_pin.sym} 3720 -800 0 1 {name=l317 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 -800 0 0 {name=MNQ l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4100 -830 4100 -860 {lab=q}
C {lab_pin.sym} 4100 -860 0 1 {name=l318 sig_type=std_logic lab=q}
N 4100 -770 4100 -740 {lab=vss}
C {lab_pin.sym} 4100 -740 0 1 {name=l319 sig_type=std_logic lab=vss}
N 4060 -800 4020 -800 {lab=enb}
C {lab_pin.sym} 4020 -800 0 0 {name=l320 sig_type=std_logic lab=enb}
N 4100 -800 4140 -800 {lab=vss}
C {lab_pin.sym} 4140 -800 0 1 {name=l321 sig_type=std_logic lab=vss}
T {vddp, db and q parked at vss while off, so that no node behind the header
floats (the DC sweeps of the block failed on them), thick oxide} 3180 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -800 0 0 {name=MNSD l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4520 -830 4520 -860 {lab=sd}
C {lab_pin.sym} 4520 -860 0 1 {name=l330 sig_type=std_logic lab=sd}
N 4520 -770 4520 -740 {lab=vss}
C {lab_pin.sym} 4520 -740 0 1 {name=l331 sig_type=std_logic lab=vss}
N 4480 -800 4440 -800 {lab=enb}
C {lab_pin.sym} 4440 -800 0 0 {name=l332 sig_type=std_logic lab=enb}
N 4520 -800 4560 -800 {lab=vss}
C {lab_pin.sym} 4560 -800 0 1 {name=l333 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4920 -800 0 0 {name=MNQD l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4940 -830 4940 -860 {lab=qd}
C {lab_pin.sym} 4940 -860 0 1 {name=l334 sig_type=std_logic lab=qd}
N 4940 -770 4940 -740 {lab=vss}
C {lab_pin.sym} 4940 -740 0 1 {name=l335 sig_type=std_logic lab=vss}
N 4900 -800 4860 -800 {lab=enb}
C {lab_pin.sym} 4860 -800 0 0 {name=l336 sig_type=std_logic lab=enb}
N 4940 -800 4980 -800 {lab=vss}
C {lab_pin.sym} 4980 -800 0 1 {name=l337 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5340 -800 0 0 {name=MNOP l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5360 -830 5360 -860 {lab=op}
C {lab_pin.sym} 5360 -860 0 1 {name=l338 sig_type=std_logic lab=op}
N 5360 -770 5360 -740 {lab=vss}
C {lab_pin.sym} 5360 -740 0 1 {name=l339 sig_type=std_logic lab=vss}
N 5320 -800 5280 -800 {lab=enb}
C {lab_pin.sym} 5280 -800 0 0 {name=l340 sig_type=std_logic lab=enb}
N 5360 -800 5400 -800 {lab=vss}
C {lab_pin.sym} 5400 -800 0 1 {name=l341 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5760 -800 0 0 {name=MNQP l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5780 -830 5780 -860 {lab=qp}
C {lab_pin.sym} 5780 -860 0 1 {name=l342 sig_type=std_logic lab=qp}
N 5780 -770 5780 -740 {lab=vss}
C {lab_pin.sym} 5780 -740 0 1 {name=l343 sig_type=std_logic lab=vss}
N 5740 -800 5700 -800 {lab=enb}
C {lab_pin.sym} 5700 -800 0 0 {name=l344 sig_type=std_logic lab=enb}
N 5780 -800 5820 -800 {lab=vss}
C {lab_pin.sym} 5820 -800 0 1 {name=l345 sig_type=std_logic lab=vss}
T {sd, qd, op and qp parked too, so that every node behind the header is defined while off} 4440 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6180 -800 0 0 {name=MCE l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 6200 -830 6200 -860 {lab=vdd}
C {lab_pin.sym} 6200 -860 0 1 {name=l350 sig_type=std_logic lab=vdd}
N 6200 -770 6200 -740 {lab=vdd}
C {lab_pin.sym} 6200 -740 0 1 {name=l351 sig_type=std_logic lab=vdd}
N 6160 -800 6120 -800 {lab=enb}
C {lab_pin.sym} 6120 -800 0 0 {name=l352 sig_type=std_logic lab=enb}
N 6200 -800 6240 -800 {lab=vdd}
C {lab_pin.sym} 6240 -800 0 1 {name=l353 sig_type=std_logic lab=vdd}
T {enb's capacitor to vdd: while a ramp is below the
stack's threshold with en_ptat high, no NAND device
conducts, and enb must follow vdd to keep the header off} 6120 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=MPD l=25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -510 320 -540 {lab=vdd}
C {lab_pin.sym} 320 -540 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 320 -450 320 -420 {lab=pd}
C {lab_pin.sym} 320 -420 0 1 {name=l26 sig_type=std_logic lab=pd}
N 280 -480 240 -480 {lab=vgp}
C {lab_pin.sym} 240 -480 0 0 {name=l27 sig_type=std_logic lab=vgp}
N 320 -480 360 -480 {lab=vdd}
C {lab_pin.sym} 360 -480 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {core current copy, the only gate on the core's vgp,
on vdd as vgp is: on vddp the header's drop closed a
positive loop through the output current} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -480 0 0 {name=ND l=50u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 740 -510 740 -540 {lab=nd}
C {lab_pin.sym} 740 -540 0 1 {name=l29 sig_type=std_logic lab=nd}
N 740 -450 740 -420 {lab=vss}
C {lab_pin.sym} 740 -420 0 1 {name=l30 sig_type=std_logic lab=vss}
N 700 -480 660 -480 {lab=nd}
C {lab_pin.sym} 660 -480 0 0 {name=l31 sig_type=std_logic lab=nd}
N 740 -480 780 -480 {lab=vss}
C {lab_pin.sym} 780 -480 0 1 {name=l32 sig_type=std_logic lab=vss}
T {sink diode, 2 units of 0.3/50} 660 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -480 0 0 {name=MA l=8u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 1160 -510 1160 -540 {lab=vddp}
C {lab_pin.sym} 1160 -540 0 1 {name=l33 sig_type=std_logic lab=vddp}
N 1160 -450 1160 -420 {lab=g}
C {lab_pin.sym} 1160 -420 0 1 {name=l34 sig_type=std_logic lab=g}
N 1120 -480 1080 -480 {lab=g}
C {lab_pin.sym} 1080 -480 0 0 {name=l35 sig_type=std_logic lab=g}
N 1160 -480 1200 -480 {lab=vdd}
C {lab_pin.sym} 1200 -480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {PTAT diode, 2 units of 4/8,
thick oxide against gate tunnelling} 1080 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -480 0 0 {name=MB l=8u w=4u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
N 1580 -510 1580 -540 {lab=s}
C {lab_pin.sym} 1580 -540 0 1 {name=l37 sig_type=std_logic lab=s}
N 1580 -450 1580 -420 {lab=db}
C {lab_pin.sym} 1580 -420 0 1 {name=l38 sig_type=std_logic lab=db}
N 1540 -480 1500 -480 {lab=g}
C {lab_pin.sym} 1500 -480 0 0 {name=l39 sig_type=std_logic lab=g}
N 1580 -480 1620 -480 {lab=vdd}
C {lab_pin.sym} 1620 -480 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {16 units: K = 8 I_A / I_B = 32,
so vddp - s = U_T ln 32} 1500 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -480 0 0 {name=NA l=50u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 2000 -510 2000 -540 {lab=na}
C {lab_pin.sym} 2000 -540 0 1 {name=l41 sig_type=std_logic lab=na}
N 2000 -450 2000 -420 {lab=vss}
C {lab_pin.sym} 2000 -420 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1960 -480 1920 -480 {lab=nd}
C {lab_pin.sym} 1920 -480 0 0 {name=l43 sig_type=std_logic lab=nd}
N 2000 -480 2040 -480 {lab=vss}
C {lab_pin.sym} 2040 -480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {4 sink units, I_A = 4 I_B} 1920 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=NAC l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 2420 -510 2420 -540 {lab=g}
C {lab_pin.sym} 2420 -540 0 1 {name=l45 sig_type=std_logic lab=g}
N 2420 -450 2420 -420 {lab=na}
C {lab_pin.sym} 2420 -420 0 1 {name=l46 sig_type=std_logic lab=na}
N 2380 -480 2340 -480 {lab=vcn}
C {lab_pin.sym} 2340 -480 0 0 {name=l47 sig_type=std_logic lab=vcn}
N 2420 -480 2460 -480 {lab=vss}
C {lab_pin.sym} 2460 -480 0 1 {name=l48 sig_type=std_logic lab=vss}
T {2/1 cascode on vcn, one per unit} 2340 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=NB l=50u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -190 320 -220 {lab=nb}
C {lab_pin.sym} 320 -220 0 1 {name=l49 sig_type=std_logic lab=nb}
N 320 -130 320 -100 {lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l50 sig_type=std_logic lab=vss}
N 280 -160 240 -160 {lab=nd}
C {lab_pin.sym} 240 -160 0 0 {name=l51 sig_type=std_logic lab=nd}
N 320 -160 360 -160 {lab=vss}
C {lab_pin.sym} 360 -160 0 1 {name=l52 sig_type=std_logic lab=vss}
T {one sink unit} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -160 0 0 {name=NBC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 -190 740 -220 {lab=db}
C {lab_pin.sym} 740 -220 0 1 {name=l53 sig_type=std_logic lab=db}
N 740 -130 740 -100 {lab=nb}
C {lab_pin.sym} 740 -100 0 1 {name=l54 sig_type=std_logic lab=nb}
N 700 -160 660 -160 {lab=vcn}
C {lab_pin.sym} 660 -160 0 0 {name=l55 sig_type=std_logic lab=vcn}
N 740 -160 780 -160 {lab=vss}
C {lab_pin.sym} 780 -160 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2/1 cascode on vcn} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 -160 0 0 {name=R w=0.5u l=4000u b=0 m=1 model=rppd body=vss spiceprefix=X}
N 1160 -190 1160 -220 {lab=vddp}
C {lab_pin.sym} 1160 -220 0 1 {name=l57 sig_type=std_logic lab=vddp}
N 1160 -130 1160 -100 {lab=s}
C {lab_pin.sym} 1160 -100 0 1 {name=l58 sig_type=std_logic lab=s}
T {0.5/4000 (about 2.03 MOhm at typical),
drawn as bent segments in series} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -160 0 0 {name=MDC l=1u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 1580 -190 1580 -220 {lab=s}
C {lab_pin.sym} 1580 -220 0 1 {name=l59 sig_type=std_logic lab=s}
N 1580 -130 1580 -100 {lab=sd}
C {lab_pin.sym} 1580 -100 0 1 {name=l60 sig_type=std_logic lab=sd}
N 1540 -160 1500 -160 {lab=vcp}
C {lab_pin.sym} 1500 -160 0 0 {name=l61 sig_type=std_logic lab=vcp}
N 1580 -160 1620 -160 {lab=vss}
C {lab_pin.sym} 1620 -160 0 1 {name=l62 sig_type=std_logic lab=vss}
T {1/1 cascode on vcp, one per MD unit, so that MD and MO see one V_DS} 1500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -160 0 0 {name=MD l=20u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 2000 -190 2000 -220 {lab=sd}
C {lab_pin.sym} 2000 -220 0 1 {name=l63 sig_type=std_logic lab=sd}
N 2000 -130 2000 -100 {lab=vss}
C {lab_pin.sym} 2000 -100 0 1 {name=l64 sig_type=std_logic lab=vss}
N 1960 -160 1920 -160 {lab=db}
C {lab_pin.sym} 1920 -160 0 0 {name=l65 sig_type=std_logic lab=db}
N 2000 -160 2040 -160 {lab=vss}
C {lab_pin.sym} 2040 -160 0 1 {name=l66 sig_type=std_logic lab=vss}
T {flipped follower, 8 units of 2/20 holds MB
at I_B; thick oxide against gate leakage on db} 1920 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=MOC l=1u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 2420 -190 2420 -220 {lab=q}
C {lab_pin.sym} 2420 -220 0 1 {name=l67 sig_type=std_logic lab=q}
N 2420 -130 2420 -100 {lab=qd}
C {lab_pin.sym} 2420 -100 0 1 {name=l68 sig_type=std_logic lab=qd}
N 2380 -160 2340 -160 {lab=vcp}
C {lab_pin.sym} 2340 -160 0 0 {name=l69 sig_type=std_logic lab=vcp}
N 2420 -160 2460 -160 {lab=vss}
C {lab_pin.sym} 2460 -160 0 1 {name=l70 sig_type=std_logic lab=vss}
T {1/1 cascode on vcp} 2340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MO l=20u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 320 130 320 100 {lab=qd}
C {lab_pin.sym} 320 100 0 1 {name=l71 sig_type=std_logic lab=qd}
N 320 190 320 220 {lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l72 sig_type=std_logic lab=vss}
N 280 160 240 160 {lab=db}
C {lab_pin.sym} 240 160 0 0 {name=l73 sig_type=std_logic lab=db}
N 320 160 360 160 {lab=vss}
C {lab_pin.sym} 360 160 0 1 {name=l74 sig_type=std_logic lab=vss}
T {fold, two MD units (1/4 of its current)} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=MQC l=2u w=1.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 740 130 740 100 {lab=qp}
C {lab_pin.sym} 740 100 0 1 {name=l75 sig_type=std_logic lab=qp}
N 740 190 740 220 {lab=q}
C {lab_pin.sym} 740 220 0 1 {name=l76 sig_type=std_logic lab=q}
N 700 160 660 160 {lab=vcp}
C {lab_pin.sym} 660 160 0 0 {name=l77 sig_type=std_logic lab=vcp}
N 740 160 780 160 {lab=vdd}
C {lab_pin.sym} 780 160 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {1.6/2 cascode on vcp} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 160 0 0 {name=MQ l=5u w=1.25u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1160 130 1160 100 {lab=vddp}
C {lab_pin.sym} 1160 100 0 1 {name=l79 sig_type=std_logic lab=vddp}
N 1160 190 1160 220 {lab=qp}
C {lab_pin.sym} 1160 220 0 1 {name=l80 sig_type=std_logic lab=qp}
N 1120 160 1080 160 {lab=q}
C {lab_pin.sym} 1080 160 0 0 {name=l81 sig_type=std_logic lab=q}
N 1160 160 1200 160 {lab=vdd}
C {lab_pin.sym} 1200 160 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {output mirror unit 1.25/5,
cascoded diode} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=MQO l=5u w=1.25u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
N 1580 130 1580 100 {lab=vddp}
C {lab_pin.sym} 1580 100 0 1 {name=l83 sig_type=std_logic lab=vddp}
N 1580 190 1580 220 {lab=op}
C {lab_pin.sym} 1580 220 0 1 {name=l84 sig_type=std_logic lab=op}
N 1540 160 1500 160 {lab=q}
C {lab_pin.sym} 1500 160 0 0 {name=l85 sig_type=std_logic lab=q}
N 1580 160 1620 160 {lab=vdd}
C {lab_pin.sym} 1620 160 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {20 units, mirror 2:20} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 160 0 0 {name=MQOC l=2u w=1.6u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
N 2000 130 2000 100 {lab=op}
C {lab_pin.sym} 2000 100 0 1 {name=l87 sig_type=std_logic lab=op}
N 2000 190 2000 220 {lab=iptat}
C {lab_pin.sym} 2000 220 0 1 {name=l88 sig_type=std_logic lab=iptat}
N 1960 160 1920 160 {lab=vcp}
C {lab_pin.sym} 1920 160 0 0 {name=l89 sig_type=std_logic lab=vcp}
N 2000 160 2040 160 {lab=vdd}
C {lab_pin.sym} 2040 160 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {cascode, one per output unit} 1920 240 0 0 0.2 0.2 {}
C {iopin.sym} -100 -800 0 0 {name=p0 lab=vdd}
C {iopin.sym} -100 -760 0 0 {name=p1 lab=vss}
C {ipin.sym} -100 -720 0 0 {name=p2 lab=en}
C {ipin.sym} -100 -680 0 0 {name=p3 lab=en_ptat}
C {ipin.sym} -100 -640 0 0 {name=p4 lab=vgp}
C {ipin.sym} -100 -560 0 0 {name=p6 lab=vcn}
C {ipin.sym} -100 -520 0 0 {name=p7 lab=vcp}
C {opin.sym} -100 -480 0 0 {name=p8 lab=iptat}
T {fb_ptat: PTAT current for the temperature sensor, U_T ln 32 across rppd R} -100 -1080 0 0 0.3 0.3 {}
T {MB runs at I_B, held there by the flipped follower MD, and MO folds a quarter of the MD current into the 2:20 output mirror} -100 -1050 0 0 0.3 0.3 {}
T {en and en_ptat both high turn the cell on, otherwise MH opens vddp and MNG pulls the pair gate low} -100 -1020 0 0 0.3 0.3 {}
