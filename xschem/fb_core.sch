v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror unit, 2/20 for matching
at low gm/I} -110 78 0 1 0.2 0.2 {}
T {2/20 unit, diode side
through MC2} 590 78 0 0 0.2 0.2 {}
T {two units, so MN3 and MN4
run at 2 I_C and vgr settles
faster} 1070 78 0 0 0.2 0.2 {}
T {2/1 cascode, short since
it need not match} -110 338 0 1 0.2 0.2 {}
T {2/1 cascode} 590 338 0 0 0.2 0.2 {}
T {4/1 cascode} 1070 338 0 0 0.2 0.2 {}
T {diode at about 320x the current
density of MNC2, which keeps MN2
saturated when hot} -110 538 0 1 0.2 0.2 {}
T {8 fingers, holds nd2 about
150 mV above vgn, so vdd does
not reach V_X through DIBL} 590 538 0 0 0.2 0.2 {}
T {5/16 unit in weak inversion} -110 718 0 1 0.2 0.2 {}
T {eight MN1 units, K = 8} 590 718 0 0 0.2 0.2 {}
T {triode, in place of the resistor.
MR and MN3/MN4 are long and 0.5 um
wide on one gate, so their
thresholds cancel} 370 898 0 1 0.2 0.2 {}
T {saturated, as wide as MR} 1070 718 0 0 0.2 0.2 {}
T {triode, as wide as MR} 1070 898 0 0 0.2 0.2 {}
T {a fifth of MN1, feeds MB} 1550 718 0 0 0.2 0.2 {}
T {weak diode, vcpc sits about
0.55 V below vdd} 1550 78 0 0 0.2 0.2 {}
T {2/21.74, itrim 50 nA at typ} 2070 78 0 0 0.2 0.2 {}
T {2/1 cascode} 2070 338 0 0 0.2 0.2 {}
T {1/20, half a unit} 2550 78 0 0 0.2 0.2 {}
T {1/1 cascode} 2550 338 0 0 0.2 0.2 {}
T {branch 1
I_C 55 nA, vgn 155 mV
(typ, tb/op.spice)} -60 -150 0 0 0.25 0.25 {layer=4}
T {branch 2
I_C 55 nA, vgp 769 mV
nd2 305 mV, V_X 63 mV
(typ, tb/op.spice)} 420 -180 0 0 0.25 0.25 {layer=4}
T {branch 3
2 I_C 110 nA, V_GR 599 mV
(typ, tb/op.spice)} 900 -150 0 0 0.25 0.25 {layer=4}
T {cascode bias
MB 9 nA, vcpc 628 mV
(typ, tb/op.spice)} 1380 -150 0 0 0.25 0.25 {layer=4}
T {itrim 51 nA
(typ, tb/op.spice)} 1900 -120 0 0 0.25 0.25 {layer=4}
T {icas 28 nA
(typ, tb/op.spice)} 2380 -120 0 0 0.25 0.25 {layer=4}
T {fb_core} -480 -330 0 0 0.6 0.6 {}
T {Resistorless beta multiplier. MR, a long NMOS in triode, takes the place of the resistor.} -480 -260 0 0 0.3 0.3 {}
N -480 0 0 0 {lab=vdd}
N 0 0 480 0 {lab=vdd}
N 480 0 960 0 {lab=vdd}
N 960 0 1440 0 {lab=vdd}
N 1440 0 1960 0 {lab=vdd}
N 1960 0 2440 0 {lab=vdd}
N -480 1040 0 1040 {lab=vss}
N 0 1040 480 1040 {lab=vss}
N 480 1040 960 1040 {lab=vss}
N 960 1040 1440 1040 {lab=vss}
N 0 0 0 70 {lab=vdd}
N 480 0 480 70 {lab=vdd}
N 960 0 960 70 {lab=vdd}
N 1440 0 1440 70 {lab=vdd}
N 1960 0 1960 70 {lab=vdd}
N 2440 0 2440 70 {lab=vdd}
N 0 770 0 1040 {lab=vss}
N 480 950 480 1040 {lab=vss}
N 960 950 960 1040 {lab=vss}
N 1440 770 1440 1040 {lab=vss}
N 0 130 0 330 {lab=p1}
N 480 130 480 330 {lab=p2}
N 960 130 960 330 {lab=p3}
N 1960 130 1960 330 {lab=p7}
N 2440 130 2440 330 {lab=p8}
N 40 100 40 190 {lab=vgp}
N 440 100 440 190 {lab=vgp}
N 920 100 920 190 {lab=vgp}
N 1920 100 1920 190 {lab=vgp}
N 2400 100 2400 190 {lab=vgp}
N 40 190 370 190 {lab=vgp}
N 370 190 440 190 {lab=vgp}
N 440 190 920 190 {lab=vgp}
N 920 190 1920 190 {lab=vgp}
N 1920 190 2400 190 {lab=vgp}
N 480 390 480 440 {lab=vgp}
N 480 440 480 530 {lab=vgp}
N 370 440 480 440 {lab=vgp}
N 370 190 370 440 {lab=vgp}
N 260 440 370 440 {lab=vgp}
N 40 360 70 360 {lab=vcpc}
N 70 290 70 360 {lab=vcpc}
N 410 360 440 360 {lab=vcpc}
N 410 290 410 360 {lab=vcpc}
N 890 360 920 360 {lab=vcpc}
N 890 290 890 360 {lab=vcpc}
N 1890 360 1920 360 {lab=vcpc}
N 1890 290 1890 360 {lab=vcpc}
N 2370 360 2400 360 {lab=vcpc}
N 2370 290 2370 360 {lab=vcpc}
N 70 290 410 290 {lab=vcpc}
N 410 290 890 290 {lab=vcpc}
N 890 290 1440 290 {lab=vcpc}
N 1440 290 1890 290 {lab=vcpc}
N 1890 290 2370 290 {lab=vcpc}
N 1440 130 1440 160 {lab=vcpc}
N 1440 160 1440 290 {lab=vcpc}
N 1440 290 1440 450 {lab=vcpc}
N 1440 450 1440 710 {lab=vcpc}
N 1370 100 1400 100 {lab=vcpc}
N 1370 100 1370 160 {lab=vcpc}
N 1370 160 1440 160 {lab=vcpc}
N 1440 450 1530 450 {lab=vcpc}
N 1350 740 1400 740 {lab=vgn}
N 0 390 0 500 {lab=vgc}
N 0 500 0 530 {lab=vgc}
N 40 560 70 560 {lab=vgc}
N 70 500 70 560 {lab=vgc}
N 0 500 70 500 {lab=vgc}
N 70 560 440 560 {lab=vgc}
N 0 590 0 680 {lab=vgn}
N 0 680 0 710 {lab=vgn}
N 40 740 70 740 {lab=vgn}
N 70 680 70 740 {lab=vgn}
N 0 680 70 680 {lab=vgn}
N 70 740 440 740 {lab=vgn}
N 480 590 480 710 {lab=nd2}
N 480 770 480 890 {lab=vx}
N 960 390 960 680 {lab=vgr}
N 960 680 960 710 {lab=vgr}
N 890 680 960 680 {lab=vgr}
N 890 680 890 740 {lab=vgr}
N 890 740 890 920 {lab=vgr}
N 890 740 920 740 {lab=vgr}
N 890 920 920 920 {lab=vgr}
N 520 920 890 920 {lab=vgr}
N 790 680 890 680 {lab=vgr}
N 960 770 960 890 {lab=vm}
N 1960 390 1960 460 {lab=itrim}
N 1960 460 2040 460 {lab=itrim}
N 2440 390 2440 460 {lab=icas}
N 2440 460 2520 460 {lab=icas}
N -50 100 0 100 {lab=vdd}
N 480 100 530 100 {lab=vdd}
N 960 100 1010 100 {lab=vdd}
N -50 360 0 360 {lab=vdd}
N 480 360 530 360 {lab=vdd}
N 960 360 1010 360 {lab=vdd}
N 1440 100 1490 100 {lab=vdd}
N 1960 100 2010 100 {lab=vdd}
N 1960 360 2010 360 {lab=vdd}
N 2440 100 2490 100 {lab=vdd}
N 2440 360 2490 360 {lab=vdd}
N -50 560 0 560 {lab=vss}
N 480 560 530 560 {lab=vss}
N -50 740 0 740 {lab=vss}
N 480 740 530 740 {lab=vss}
N 430 920 480 920 {lab=vss}
N 960 740 1010 740 {lab=vss}
N 960 920 1010 920 {lab=vss}
N 1440 740 1490 740 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 100 0 1 {name=MP1a l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MP2a l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MP3a l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 360 0 1 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 360 0 0 {name=MC2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 360 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 560 0 1 {name=MNC1 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 560 0 0 {name=MNC2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 740 0 1 {name=MN1 l=16u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 740 0 0 {name=MN2 l=16u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 920 0 1 {name=MR l=88u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 740 0 0 {name=MN3 l=71u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 920 0 0 {name=MN4 l=71u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 740 0 0 {name=MN6 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 100 0 0 {name=MB l=100u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 100 0 0 {name=MP7a l=21.74u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 360 0 0 {name=MC7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 100 0 0 {name=MP8 l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 360 0 0 {name=MC8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} -480 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -480 1040 0 1 {name=p2 lab=vss}
C {iopin.sym} 260 440 0 1 {name=p8 lab=vgp}
C {iopin.sym} 790 680 0 1 {name=p15 lab=vgr}
C {iopin.sym} 1530 450 0 0 {name=p9 lab=vcpc}
C {opin.sym} 2040 460 0 0 {name=p17 lab=itrim}
C {opin.sym} 2520 460 0 0 {name=p18 lab=icas}
C {lab_wire.sym} 0 240 0 0 {name=l3 sig_type=std_logic lab=p1}
C {lab_wire.sym} 480 240 0 1 {name=l4 sig_type=std_logic lab=p2}
C {lab_wire.sym} 960 240 0 1 {name=l5 sig_type=std_logic lab=p3}
C {lab_wire.sym} 1960 240 0 1 {name=l6 sig_type=std_logic lab=p7}
C {lab_wire.sym} 2440 240 0 1 {name=l7 sig_type=std_logic lab=p8}
C {lab_pin.sym} 1350 740 0 1 {name=l10 sig_type=std_logic lab=vgn}
C {lab_wire.sym} 70 500 0 1 {name=l11 sig_type=std_logic lab=vgc}
C {lab_wire.sym} 70 680 0 1 {name=l12 sig_type=std_logic lab=vgn}
C {lab_wire.sym} 480 650 0 0 {name=l13 sig_type=std_logic lab=nd2}
C {lab_wire.sym} 480 830 0 0 {name=l14 sig_type=std_logic lab=vx}
C {lab_wire.sym} 960 830 0 1 {name=l16 sig_type=std_logic lab=vm}
C {lab_pin.sym} -50 100 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 100 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -50 360 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 360 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 360 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1490 100 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2010 100 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2010 360 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2490 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2490 360 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -50 560 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 560 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -50 740 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 740 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 920 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 740 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 920 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 740 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -700 0 0 {name=MP1b l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -730 0 1 {name=l901 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -700 0 0 {name=l902 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 3020 -670 0 1 {name=l903 sig_type=std_logic lab=p1}
C {lab_pin.sym} 3020 -700 0 1 {name=l904 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -700 0 0 {name=MP2b l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -730 0 1 {name=l905 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -700 0 0 {name=l906 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 3220 -670 0 1 {name=l907 sig_type=std_logic lab=p2}
C {lab_pin.sym} 3220 -700 0 1 {name=l908 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -700 0 0 {name=MP3b l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -730 0 1 {name=l909 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -700 0 0 {name=l910 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 3420 -670 0 1 {name=l911 sig_type=std_logic lab=p3}
C {lab_pin.sym} 3420 -700 0 1 {name=l912 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -700 0 0 {name=MP3c l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -730 0 1 {name=l913 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -700 0 0 {name=l914 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 3620 -670 0 1 {name=l915 sig_type=std_logic lab=p3}
C {lab_pin.sym} 3620 -700 0 1 {name=l916 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -700 0 0 {name=MP3d l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -730 0 1 {name=l917 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -700 0 0 {name=l918 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 3820 -670 0 1 {name=l919 sig_type=std_logic lab=p3}
C {lab_pin.sym} 3820 -700 0 1 {name=l920 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -700 0 0 {name=MP7b l=21.74u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -730 0 1 {name=l921 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 -700 0 0 {name=l922 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 4020 -670 0 1 {name=l923 sig_type=std_logic lab=p7}
C {lab_pin.sym} 4020 -700 0 1 {name=l924 sig_type=std_logic lab=vdd}
T {Mirror halves as drawn: each 1 um wide unit is its own device, so the
simulated narrow-width threshold and the mismatch draws follow the layout} 3000 -860 0 0 0.2 0.2 {}
