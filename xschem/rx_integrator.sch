v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -420 0 1 {name=p5 lab=OUTP}
C {opin.sym} -400 -380 0 1 {name=p6 lab=OUTN}
C {ipin.sym} -400 -340 0 0 {name=p7 lab=PRE_N}
C {ipin.sym} -400 -300 0 0 {name=p8 lab=INT}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=FAST}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=SLOW}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=VBN}
C {ipin.sym} -400 -140 0 0 {name=p12 lab=VCAS}
C {ipin.sym} -400 -100 0 0 {name=p13 lab=INT_N}
T {precharge and integration caps} -60 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 60 0 1 {name=l14 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 20 90 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 60 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {6u: restores 0.3 V on 0.7 pF (slow mode) to under 1 % in the 1.5 ns precharge} 90 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {as MPP} 90 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 380 0 0 {name=CFP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 350 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 410 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {150 fF: with about 80 fF of devices, 4 uA over 14.1 ns droops 0.2 V at tt; sized for 0.25 V of cascode headroom at ff, 1.08 V, 85 C} 90 360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=CFN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 570 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as CFP} 90 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CSP model=cap_cmim w=12.8u l=12.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 730 0 0 {name=l26 sig_type=std_logic lab=CSBP}
T {246 fF: a quarter of the current over 8.8 times the window; slow-mode S1 binds the cascode headroom at ff, 1.08 V, 85 C} 90 680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 860 0 0 {name=CSN model=cap_cmim w=12.8u l=12.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=l27 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 0 890 0 0 {name=l28 sig_type=std_logic lab=CSBN}
T {as CSP} 90 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MCSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l29 sig_type=std_logic lab=CSBP}
C {lab_pin.sym} -20 1020 0 1 {name=l30 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 20 1050 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1020 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {1u: 4 kohm with 0.4 pF is 2 ns, against a 123 ns window} 90 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MCSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l33 sig_type=std_logic lab=CSBN}
C {lab_pin.sym} -20 1180 0 1 {name=l34 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 20 1210 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1180 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as MCSP} 90 1160 0 0 0.25 0.25 {}
T {cascodes} 540 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M5P l=5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l41 sig_type=std_logic lab=DP}
C {lab_pin.sym} 580 60 0 1 {name=l42 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 620 90 0 0 {name=l43 sig_type=std_logic lab=PP}
C {lab_pin.sym} 620 60 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {1 uA at 5 uA/sq in slow mode; two fingers of 0.5u by 5u, 5 um2 for the 4 Mb/s offset; W/L 0.2, not 0.26, keeps the cascode headroom at ff, 1.08 V, 85 C, which the longer device loses to its lower threshold; long L lowers gm5} 690 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M5N l=5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l45 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 220 0 1 {name=l46 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 620 250 0 0 {name=l47 sig_type=std_logic lab=PN}
C {lab_pin.sym} 620 220 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as M5P} 690 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=M5PF l=2.5u w=1.95u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l49 sig_type=std_logic lab=DP}
C {lab_pin.sym} 580 380 0 1 {name=l50 sig_type=std_logic lab=VCASF}
C {lab_pin.sym} 620 410 0 0 {name=l51 sig_type=std_logic lab=PP}
C {lab_pin.sym} 620 380 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {on in fast mode beside M5P, 3 uA at 3.8 uA/sq; two fingers for a common centroid; kept at 4.9 um2, because more gate at PP and PN costs 32 Mb/s gain} 690 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=M5NF l=2.5u w=1.95u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l53 sig_type=std_logic lab=DN}
C {lab_pin.sym} 580 540 0 1 {name=l54 sig_type=std_logic lab=VCASF}
C {lab_pin.sym} 620 570 0 0 {name=l55 sig_type=std_logic lab=PN}
C {lab_pin.sym} 620 540 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {as M5PF} 690 520 0 0 0.25 0.25 {}
T {input pair} 1140 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M1P l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l61 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1180 60 0 1 {name=l62 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 90 0 0 {name=l63 sig_type=std_logic lab=TAILI}
C {lab_pin.sym} 1220 60 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {3 uA at 0.15 uA/sq, weak inversion; 20 um2 for 1 mV offset} 1290 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M1N l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l65 sig_type=std_logic lab=PP}
C {lab_pin.sym} 1180 220 0 1 {name=l66 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 250 0 0 {name=l67 sig_type=std_logic lab=TAILI}
C {lab_pin.sym} 1220 220 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {as M1P} 1290 200 0 0 0.25 0.25 {}
T {cross-coupled pair} 1740 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M3B l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l69 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1780 60 0 1 {name=l70 sig_type=std_logic lab=PP}
C {lab_pin.sym} 1820 90 0 0 {name=l71 sig_type=std_logic lab=TAILX}
C {lab_pin.sym} 1820 60 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.25 uA at 0.1 uA/sq: low gate-source voltage for the cross tail at ss, -20 C; two fingers of 2.5u by 2u, 10 um2 at the first W/L, for the 4 Mb/s offset} 1890 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=M4B l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l73 sig_type=std_logic lab=PP}
C {lab_pin.sym} 1780 220 0 1 {name=l74 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1820 250 0 0 {name=l75 sig_type=std_logic lab=TAILX}
C {lab_pin.sym} 1820 220 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {as M3B} 1890 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 380 0 0 {name=M3F l=1u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 350 0 0 {name=l77 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1780 380 0 1 {name=l78 sig_type=std_logic lab=PP}
C {lab_pin.sym} 1820 410 0 0 {name=l79 sig_type=std_logic lab=TAILXF}
C {lab_pin.sym} 1820 380 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {three times the W/L of M3B, own tail for fast mode; two fingers for a common centroid; kept at 7.5 um2, because more gate at PP and PN costs 32 Mb/s gain} 1890 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 540 0 0 {name=M4F l=1u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l81 sig_type=std_logic lab=PP}
C {lab_pin.sym} 1780 540 0 1 {name=l82 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1820 570 0 0 {name=l83 sig_type=std_logic lab=TAILXF}
C {lab_pin.sym} 1820 540 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {as M3F} 1890 520 0 0 0.25 0.25 {}
T {tails} 2340 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=MTI l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 510 0 0 {name=l97 sig_type=std_logic lab=TAILI}
C {lab_pin.sym} 2380 540 0 1 {name=l98 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 570 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 540 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {three 2u/2u units of 0.5 uA, as the bias diode; L 2u for a smaller drain-voltage error} 2490 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MTIF l=2u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l101 sig_type=std_logic lab=TAILI}
C {lab_pin.sym} 2380 700 0 1 {name=l102 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 2420 730 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 700 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {nine units, 4.5 uA in fast mode; s3 = 0.25 with the cross tails} 2490 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 860 0 0 {name=MTX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l105 sig_type=std_logic lab=TAILX}
C {lab_pin.sym} 2380 860 0 1 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 890 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 860 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {one unit, 0.5 uA} 2490 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1020 0 0 {name=MTXF l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 990 0 0 {name=l109 sig_type=std_logic lab=TAILXF}
C {lab_pin.sym} 2380 1020 0 1 {name=l110 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 2420 1050 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1020 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {three units, 1.5 uA in fast mode} 2490 1000 0 0 0.25 0.25 {}
T {mode switches} 2940 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 60 0 0 {name=MFB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2980 60 0 1 {name=l114 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3020 90 0 0 {name=l115 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 3020 60 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {passes VBN to the fast tails} 3090 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 220 0 0 {name=MFBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 0 {name=l117 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 2980 220 0 1 {name=l118 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 3020 250 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 220 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {fast tails off in slow mode} 3090 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 380 0 0 {name=MFC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 350 0 0 {name=l121 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2980 380 0 1 {name=l122 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3020 410 0 0 {name=l123 sig_type=std_logic lab=VCASF}
C {lab_pin.sym} 3020 380 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {VCAS near 0.9 V needs both halves of the gate} 3090 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 540 0 0 {name=MFCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 510 0 0 {name=l125 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2980 540 0 1 {name=l126 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 3020 570 0 0 {name=l127 sig_type=std_logic lab=VCASF}
C {lab_pin.sym} 3020 540 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {as MFC} 3090 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MFCD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l129 sig_type=std_logic lab=VCASF}
C {lab_pin.sym} 2980 700 0 1 {name=l130 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 3020 730 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 700 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {fast cascodes off in slow mode} 3090 680 0 0 0.25 0.25 {}
T {current steering} 3540 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 60 0 0 {name=MDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=ls1a sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3580 60 0 1 {name=ls1b sig_type=std_logic lab=INT_N}
C {lab_pin.sym} 3620 90 0 0 {name=ls1c sig_type=std_logic lab=DP}
C {lab_pin.sym} 3620 60 0 0 {name=ls1d sig_type=std_logic lab=VDD}
T {to the output while INT is high; 5 uA with under 20 mV across} 3690 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 190 0 0 {name=ls2a sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3580 220 0 1 {name=ls2b sig_type=std_logic lab=INT_N}
C {lab_pin.sym} 3620 250 0 0 {name=ls2c sig_type=std_logic lab=DN}
C {lab_pin.sym} 3620 220 0 0 {name=ls2d sig_type=std_logic lab=VDD}
T {as MDP} 3690 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 380 0 0 {name=MVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 350 0 0 {name=ls3a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 380 0 1 {name=ls3b sig_type=std_logic lab=INT}
C {lab_pin.sym} 3620 410 0 0 {name=ls3c sig_type=std_logic lab=DP}
C {lab_pin.sym} 3620 380 0 0 {name=ls3d sig_type=std_logic lab=VDD}
T {to VDD otherwise, so tails and cascode sources never stop} 3690 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 540 0 0 {name=MVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 0 {name=ls4a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 540 0 1 {name=ls4b sig_type=std_logic lab=INT}
C {lab_pin.sym} 3620 570 0 0 {name=ls4c sig_type=std_logic lab=DN}
C {lab_pin.sym} 3620 540 0 0 {name=ls4d sig_type=std_logic lab=VDD}
T {as MVP} 3690 520 0 0 0.25 0.25 {}
