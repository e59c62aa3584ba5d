v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=RXP}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=RXN}
C {opin.sym} -400 -260 0 1 {name=p5 lab=INP}
C {opin.sym} -400 -220 0 1 {name=p6 lab=INN}
C {opin.sym} -400 -180 0 1 {name=p7 lab=VCM2}
C {opin.sym} -400 -140 0 1 {name=p8 lab=VCAS}
T {input coupling} -60 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=CC1P model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l9 sig_type=std_logic lab=RXP}
C {lab_pin.sym} 0 90 0 0 {name=l10 sig_type=std_logic lab=INP}
T {5 pF: 24 us with RS, and 30 times the input gate} 90 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CC1N model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l11 sig_type=std_logic lab=RXN}
C {lab_pin.sym} 0 250 0 0 {name=l12 sig_type=std_logic lab=INN}
T {as CC1P} 90 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 380 0 0 {name=RSP w=0.5u l=9230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 350 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 410 0 0 {name=l14 sig_type=std_logic lab=VCM1}
T {4.8 Mohm: RS CC1 of 24 us, corner 6.6 kHz} 90 360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=RSN w=0.5u l=9230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 510 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 570 0 0 {name=l16 sig_type=std_logic lab=VCM1}
T {as RSP} 90 520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CWIP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l17 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 730 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {gate wiring} 90 680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 860 0 0 {name=CWIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 890 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {gate wiring} 90 840 0 0 0.25 0.25 {}
T {divider chain} 540 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=RD1 w=0.5u l=1854u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 90 0 0 {name=l22 sig_type=std_logic lab=VCAS}
T {0.96 Mohm: VCAS at k 0.705, between the cross tail at ss, -20 C and the cascode at ff, 85 C} 690 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 220 0 0 {name=RD2 w=0.5u l=1101u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 190 0 0 {name=l23 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 600 250 0 0 {name=l24 sig_type=std_logic lab=VCM2}
T {0.57 Mohm: VCM2 at k 0.53} 690 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 380 0 0 {name=RD3 w=0.5u l=1760u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 350 0 0 {name=l25 sig_type=std_logic lab=VCM2}
C {lab_pin.sym} 600 410 0 0 {name=l26 sig_type=std_logic lab=VCM1}
T {0.92 Mohm: VCM1 at k 0.25} 690 360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 540 0 0 {name=RD4 w=0.5u l=1570u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 510 0 0 {name=l27 sig_type=std_logic lab=VCM1}
C {lab_pin.sym} 600 570 0 0 {name=l28 sig_type=std_logic lab=FOOT}
T {0.82 Mohm: 0.3 uA through 3.27 Mohm} 690 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MFOOT l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l29 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 580 700 0 1 {name=l30 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 620 730 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 700 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {0.3 uA at 0.2 uA/sq, the input devices' density} 690 680 0 0 0.25 0.25 {}
T {tap decoupling} 1140 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1200 60 0 0 {name=CDCAS model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=l33 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1200 90 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {1 pF} 1290 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 220 0 0 {name=CDCM2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 190 0 0 {name=l35 sig_type=std_logic lab=VCM2}
C {lab_pin.sym} 1200 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {5 pF: holds the S2 reset ripple to a few mV} 1290 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 380 0 0 {name=CDCM1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 350 0 0 {name=l37 sig_type=std_logic lab=VCM1}
C {lab_pin.sym} 1200 410 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {1 pF} 1290 360 0 0 0.25 0.25 {}
