v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=AP}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=AN}
C {opin.sym} -400 -260 0 1 {name=p5 lab=YP}
C {opin.sym} -400 -220 0 1 {name=p6 lab=YN}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=VCM2}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=PRE_N}
T {coupling} -60 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=CC2P model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l9 sig_type=std_logic lab=AP}
C {lab_pin.sym} 0 90 0 0 {name=l10 sig_type=std_logic lab=YP}
T {2 pF: the S2 input is about 0.2 pF with its gate and switch, so S2 sees 0.9 of S1's output} 90 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CC2N model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l11 sig_type=std_logic lab=AN}
C {lab_pin.sym} 0 250 0 0 {name=l12 sig_type=std_logic lab=YN}
T {as CC2P} 90 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 380 0 0 {name=CWYP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 350 0 0 {name=l13 sig_type=std_logic lab=YP}
C {lab_pin.sym} 0 410 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {S2 input wiring} 90 360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 540 0 0 {name=CWYN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l15 sig_type=std_logic lab=YN}
C {lab_pin.sym} 0 570 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {S2 input wiring} 90 520 0 0 0.25 0.25 {}
T {reset to VCM2} 540 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=VCM2}
C {lab_pin.sym} 580 60 0 1 {name=l18 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 620 90 0 0 {name=l19 sig_type=std_logic lab=YP}
C {lab_pin.sym} 620 60 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {settles 0.8 pF well inside the 1 ns precharge} 690 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l21 sig_type=std_logic lab=VCM2}
C {lab_pin.sym} 580 220 0 1 {name=l22 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 620 250 0 0 {name=l23 sig_type=std_logic lab=YN}
C {lab_pin.sym} 620 220 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {as MRP} 690 200 0 0 0.25 0.25 {}
