v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -800 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -1000 -800 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -1000 -770 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -1000 -770 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {ipin.sym} -1000 -740 0 0 {name=p3 lab=CLK}
C {lab_pin.sym} -1000 -740 0 1 {name=l5 sig_type=std_logic lab=CLK}
C {ipin.sym} -1000 -710 0 0 {name=p4 lab=EN}
C {lab_pin.sym} -1000 -710 0 1 {name=l7 sig_type=std_logic lab=EN}
C {ipin.sym} -1000 -680 0 0 {name=p5 lab=MODE}
C {lab_pin.sym} -1000 -680 0 1 {name=l9 sig_type=std_logic lab=MODE}
C {opin.sym} -1000 -650 0 0 {name=p6 lab=PRE1_N}
C {lab_pin.sym} -1000 -650 0 1 {name=l11 sig_type=std_logic lab=PRE1_N}
C {opin.sym} -1000 -620 0 0 {name=p7 lab=INT1}
C {lab_pin.sym} -1000 -620 0 1 {name=l13 sig_type=std_logic lab=INT1}
C {opin.sym} -1000 -590 0 0 {name=p8 lab=PRE2_N}
C {lab_pin.sym} -1000 -590 0 1 {name=l15 sig_type=std_logic lab=PRE2_N}
C {opin.sym} -1000 -560 0 0 {name=p9 lab=INT2}
C {lab_pin.sym} -1000 -560 0 1 {name=l17 sig_type=std_logic lab=INT2}
C {opin.sym} -1000 -530 0 0 {name=p10 lab=SCLK}
C {lab_pin.sym} -1000 -530 0 1 {name=l19 sig_type=std_logic lab=SCLK}
C {opin.sym} -1000 -500 0 0 {name=p11 lab=FCLK}
C {lab_pin.sym} -1000 -500 0 1 {name=l21 sig_type=std_logic lab=FCLK}
C {opin.sym} -1000 -470 0 0 {name=p12 lab=FAST}
C {lab_pin.sym} -1000 -470 0 1 {name=l23 sig_type=std_logic lab=FAST}
C {opin.sym} -1000 -440 0 0 {name=p13 lab=SLOW}
C {lab_pin.sym} -1000 -440 0 1 {name=l25 sig_type=std_logic lab=SLOW}
C {opin.sym} -1000 -410 0 0 {name=p14 lab=INT1_N}
C {opin.sym} -1000 -380 0 0 {name=p15 lab=INT2_N}
T {input gate} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -170 0 1 {name=l30 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 -200 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {fanout of two gates} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -230 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l35 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 -170 0 1 {name=l36 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 460 -200 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {fanout of two gates} 500 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l40 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -20 -70 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -40 0 1 {name=l42 sig_type=std_logic lab=clk_stack}
C {lab_pin.sym} 20 -70 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {fanout of two gates} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l46 sig_type=std_logic lab=clk_stack}
C {lab_pin.sym} -20 60 0 0 {name=l47 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 90 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {fanout of two gates} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=l53 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 180 0 1 {name=l54 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 20 150 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {fanout of three gates} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l58 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} -20 280 0 0 {name=l59 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 310 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {fanout of three gates} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l65 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 20 480 0 1 {name=l66 sig_type=std_logic lab=clk_en_n}
C {lab_pin.sym} 20 450 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {matches the nand into pre2_n} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l70 sig_type=std_logic lab=clk_en_n}
C {lab_pin.sym} -20 580 0 0 {name=l71 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 20 610 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {matches the nand into pre2_n} 60 600 0 0 0.2 0.2 {}
T {delay line} 1400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l78 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1420 -170 0 1 {name=l79 sig_type=std_logic lab=rc_in}
C {lab_pin.sym} 1420 -200 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {small against the resistor} 1460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -70 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 1 {name=l83 sig_type=std_logic lab=rc_in}
C {lab_pin.sym} 1380 -70 0 0 {name=l84 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1420 -40 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -70 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {small against the resistor} 1460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -50 0 0 {name=R1 w=0.5u l=47u model=rppd body=VSS b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -80 0 1 {name=l89 sig_type=std_logic lab=rc_in}
C {lab_pin.sym} 1800 -20 0 1 {name=l90 sig_type=std_logic lab=rc}
T {24 kohm, with the mim sets t_d} 1860 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 150 0 0 {name=C1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 120 0 1 {name=l93 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1800 180 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {60 fF} 1860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l98 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1420 330 0 1 {name=l99 sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 1420 300 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {slow input, small to limit crowbar} 1460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 430 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 400 0 1 {name=l103 sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 1380 430 0 0 {name=l104 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1420 460 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 430 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {slow input, small to limit crowbar} 1460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 600 0 0 {name=l110 sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 1420 630 0 1 {name=l111 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1420 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {fanout of one gate} 1460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 730 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 700 0 1 {name=l115 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1380 730 0 0 {name=l116 sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 1420 760 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 730 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {fanout of one gate} 1460 750 0 0 0.2 0.2 {}
T {phases} 3000 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -200 0 0 {name=l123 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 3020 -170 0 1 {name=l124 sig_type=std_logic lab=INT1_N}
C {lab_pin.sym} 3020 -200 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {drives INT1, pre2_n and the S1 steering switches} 3060 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -200 0 0 {name=M16 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 -230 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -200 0 0 {name=l129 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 3460 -170 0 1 {name=l130 sig_type=std_logic lab=INT1_N}
C {lab_pin.sym} 3460 -200 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {drives INT1, pre2_n and the S1 steering switches} 3500 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -70 0 0 {name=M17 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -100 0 1 {name=l134 sig_type=std_logic lab=INT1_N}
C {lab_pin.sym} 2980 -70 0 0 {name=l135 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 3020 -40 0 1 {name=l136 sig_type=std_logic lab=int1_stack}
C {lab_pin.sym} 3020 -70 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {drives INT1, pre2_n and the S1 steering switches} 3060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 60 0 0 {name=M18 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l140 sig_type=std_logic lab=int1_stack}
C {lab_pin.sym} 2980 60 0 0 {name=l141 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 3020 90 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 60 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {drives INT1, pre2_n and the S1 steering switches} 3060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 200 0 0 {name=l147 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 3020 230 0 1 {name=l148 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 3020 200 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {mirrors INT1_N} 3060 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 170 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 200 0 0 {name=l153 sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 3460 230 0 1 {name=l154 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 3460 200 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {mirrors INT1_N} 3500 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 330 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 300 0 1 {name=l158 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 2980 330 0 0 {name=l159 sig_type=std_logic lab=clk_en}
C {lab_pin.sym} 3020 360 0 1 {name=l160 sig_type=std_logic lab=pre1_stack}
C {lab_pin.sym} 3020 330 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {mirrors INT1_N} 3060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 460 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 1 {name=l164 sig_type=std_logic lab=pre1_stack}
C {lab_pin.sym} 2980 460 0 0 {name=l165 sig_type=std_logic lab=clkd_n}
C {lab_pin.sym} 3020 490 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 460 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {mirrors INT1_N} 3060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 600 0 0 {name=l171 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 3020 630 0 1 {name=l172 sig_type=std_logic lab=pre1_en}
C {lab_pin.sym} 3020 600 0 1 {name=l173 sig_type=std_logic lab=VDD}
T {en low holds the precharge} 3060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 600 0 0 {name=M24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 570 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 600 0 0 {name=l177 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3460 630 0 1 {name=l178 sig_type=std_logic lab=pre1_en}
C {lab_pin.sym} 3460 600 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {en low holds the precharge} 3500 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 730 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 700 0 1 {name=l182 sig_type=std_logic lab=pre1_en}
C {lab_pin.sym} 2980 730 0 0 {name=l183 sig_type=std_logic lab=pre1}
C {lab_pin.sym} 3020 760 0 1 {name=l184 sig_type=std_logic lab=pre1_en_stack}
C {lab_pin.sym} 3020 730 0 1 {name=l185 sig_type=std_logic lab=VSS}
T {en low holds the precharge} 3060 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 860 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 1 {name=l188 sig_type=std_logic lab=pre1_en_stack}
C {lab_pin.sym} 2980 860 0 0 {name=l189 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3020 890 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 860 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {en low holds the precharge} 3060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 1000 0 0 {name=l195 sig_type=std_logic lab=INT1_N}
C {lab_pin.sym} 3020 1030 0 1 {name=l196 sig_type=std_logic lab=pre2_en}
C {lab_pin.sym} 3020 1000 0 1 {name=l197 sig_type=std_logic lab=VDD}
T {en low holds the precharge} 3060 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 1000 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 970 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 1000 0 0 {name=l201 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3460 1030 0 1 {name=l202 sig_type=std_logic lab=pre2_en}
C {lab_pin.sym} 3460 1000 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {en low holds the precharge} 3500 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1130 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1100 0 1 {name=l206 sig_type=std_logic lab=pre2_en}
C {lab_pin.sym} 2980 1130 0 0 {name=l207 sig_type=std_logic lab=INT1_N}
C {lab_pin.sym} 3020 1160 0 1 {name=l208 sig_type=std_logic lab=pre2_en_stack}
C {lab_pin.sym} 3020 1130 0 1 {name=l209 sig_type=std_logic lab=VSS}
T {en low holds the precharge} 3060 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1260 0 0 {name=M30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1230 0 1 {name=l212 sig_type=std_logic lab=pre2_en_stack}
C {lab_pin.sym} 2980 1260 0 0 {name=l213 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3020 1290 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1260 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {en low holds the precharge} 3060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1400 0 0 {name=M31 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 1400 0 0 {name=l219 sig_type=std_logic lab=clk_en_n}
C {lab_pin.sym} 3020 1430 0 1 {name=l220 sig_type=std_logic lab=INT2_N}
C {lab_pin.sym} 3020 1400 0 1 {name=l221 sig_type=std_logic lab=VDD}
T {same depth as pre2_n; drives INT2 and the S2 steering switches} 3060 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 1400 0 0 {name=M32 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 1370 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 1400 0 0 {name=l225 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3460 1430 0 1 {name=l226 sig_type=std_logic lab=INT2_N}
C {lab_pin.sym} 3460 1400 0 1 {name=l227 sig_type=std_logic lab=VDD}
T {same depth as pre2_n; drives INT2 and the S2 steering switches} 3500 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1530 0 0 {name=M33 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1500 0 1 {name=l230 sig_type=std_logic lab=INT2_N}
C {lab_pin.sym} 2980 1530 0 0 {name=l231 sig_type=std_logic lab=clk_en_n}
C {lab_pin.sym} 3020 1560 0 1 {name=l232 sig_type=std_logic lab=int2_stack}
C {lab_pin.sym} 3020 1530 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {same depth as pre2_n; drives INT2 and the S2 steering switches} 3060 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1660 0 0 {name=M34 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1630 0 1 {name=l236 sig_type=std_logic lab=int2_stack}
C {lab_pin.sym} 2980 1660 0 0 {name=l237 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3020 1690 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1660 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {same depth as pre2_n; drives INT2 and the S2 steering switches} 3060 1680 0 0 0.2 0.2 {}
T {drivers} 4400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -200 0 0 {name=M35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 -200 0 0 {name=l244 sig_type=std_logic lab=INT1_N}
C {lab_pin.sym} 4420 -170 0 1 {name=l245 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 4420 -200 0 1 {name=l246 sig_type=std_logic lab=VDD}
T {35 fF in 150 ps at ss} 4460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -70 0 0 {name=M36 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -100 0 1 {name=l249 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 4380 -70 0 0 {name=l250 sig_type=std_logic lab=INT1_N}
C {lab_pin.sym} 4420 -40 0 1 {name=l251 sig_type=std_logic lab=int1_stack2}
C {lab_pin.sym} 4420 -70 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {3u, stacked with M57: 35 fF in 150 ps at ss} 4460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 200 0 0 {name=M37 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 200 0 0 {name=l256 sig_type=std_logic lab=pre1_en}
C {lab_pin.sym} 4420 230 0 1 {name=l257 sig_type=std_logic lab=PRE1_N}
C {lab_pin.sym} 4420 200 0 1 {name=l258 sig_type=std_logic lab=VDD}
T {35 fF in 150 ps at ss} 4460 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 330 0 0 {name=M38 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 300 0 1 {name=l261 sig_type=std_logic lab=PRE1_N}
C {lab_pin.sym} 4380 330 0 0 {name=l262 sig_type=std_logic lab=pre1_en}
C {lab_pin.sym} 4420 360 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 330 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {35 fF in 150 ps at ss} 4460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 600 0 0 {name=M39 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 570 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 600 0 0 {name=l268 sig_type=std_logic lab=pre2_en}
C {lab_pin.sym} 4420 630 0 1 {name=l269 sig_type=std_logic lab=PRE2_N}
C {lab_pin.sym} 4420 600 0 1 {name=l270 sig_type=std_logic lab=VDD}
T {30 fF in 150 ps at ss} 4460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 730 0 0 {name=M40 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 700 0 1 {name=l273 sig_type=std_logic lab=PRE2_N}
C {lab_pin.sym} 4380 730 0 0 {name=l274 sig_type=std_logic lab=pre2_en}
C {lab_pin.sym} 4420 760 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 730 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {30 fF in 150 ps at ss} 4460 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1000 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 970 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 1000 0 0 {name=l280 sig_type=std_logic lab=INT2_N}
C {lab_pin.sym} 4420 1030 0 1 {name=l281 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 4420 1000 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {35 fF in 150 ps at ss} 4460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1130 0 0 {name=M42 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1100 0 1 {name=l285 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 4380 1130 0 0 {name=l286 sig_type=std_logic lab=INT2_N}
C {lab_pin.sym} 4420 1160 0 1 {name=l287 sig_type=std_logic lab=int2_stack2}
C {lab_pin.sym} 4420 1130 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {3u, stacked with M59: 35 fF in 150 ps at ss} 4460 1150 0 0 0.2 0.2 {}
T {sampler and flop clocks} 5600 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -230 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -200 0 0 {name=l293 sig_type=std_logic lab=clk_en_n}
C {lab_pin.sym} 5620 -170 0 1 {name=l294 sig_type=std_logic lab=sclk_d}
C {lab_pin.sym} 5620 -200 0 1 {name=l295 sig_type=std_logic lab=VDD}
T {one stage late so sclk follows int2} 5660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -70 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -100 0 1 {name=l298 sig_type=std_logic lab=sclk_d}
C {lab_pin.sym} 5580 -70 0 0 {name=l299 sig_type=std_logic lab=clk_en_n}
C {lab_pin.sym} 5620 -40 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 -70 0 1 {name=l301 sig_type=std_logic lab=VSS}
T {one stage late so sclk follows int2} 5660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 100 0 0 {name=M45 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 70 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 100 0 0 {name=l305 sig_type=std_logic lab=sclk_d}
C {lab_pin.sym} 5620 130 0 1 {name=l306 sig_type=std_logic lab=FCLK}
C {lab_pin.sym} 5620 100 0 1 {name=l307 sig_type=std_logic lab=VDD}
T {flop clock and the sclk driver} 5660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 230 0 0 {name=M46 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 200 0 1 {name=l310 sig_type=std_logic lab=FCLK}
C {lab_pin.sym} 5580 230 0 0 {name=l311 sig_type=std_logic lab=sclk_d}
C {lab_pin.sym} 5620 260 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 230 0 1 {name=l313 sig_type=std_logic lab=VSS}
T {flop clock and the sclk driver} 5660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 400 0 0 {name=M47 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 400 0 0 {name=l317 sig_type=std_logic lab=FCLK}
C {lab_pin.sym} 5620 430 0 1 {name=l318 sig_type=std_logic lab=SCLK}
C {lab_pin.sym} 5620 400 0 1 {name=l319 sig_type=std_logic lab=VDD}
T {sampler tail and resets, 25 fF} 5660 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 530 0 0 {name=M48 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 500 0 1 {name=l322 sig_type=std_logic lab=SCLK}
C {lab_pin.sym} 5580 530 0 0 {name=l323 sig_type=std_logic lab=FCLK}
C {lab_pin.sym} 5620 560 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 530 0 1 {name=l325 sig_type=std_logic lab=VSS}
T {sampler tail and resets, 25 fF} 5660 550 0 0 0.2 0.2 {}
T {mode} 6800 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -200 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 -230 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6780 -200 0 0 {name=l330 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 6820 -170 0 1 {name=l331 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 6820 -200 0 1 {name=l332 sig_type=std_logic lab=VDD}
T {static, 20 fF} 6860 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 -70 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 -100 0 1 {name=l335 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 6780 -70 0 0 {name=l336 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 6820 -40 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 -70 0 1 {name=l338 sig_type=std_logic lab=VSS}
T {static, 20 fF} 6860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 100 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 70 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6780 100 0 0 {name=l342 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 6820 130 0 1 {name=l343 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 6820 100 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {static, 20 fF} 6860 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 230 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6820 200 0 1 {name=l347 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 6780 230 0 0 {name=l348 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 6820 260 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6820 230 0 1 {name=l350 sig_type=std_logic lab=VSS}
T {static, 20 fF} 6860 250 0 0 0.2 0.2 {}
T {wire loads} 8000 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 8000 -150 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 8000 -180 0 1 {name=l354 sig_type=std_logic lab=PRE1_N}
C {lab_pin.sym} 8000 -120 0 1 {name=l355 sig_type=std_logic lab=VSS}
T {wire load} 8020 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8300 -150 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 8300 -180 0 1 {name=l358 sig_type=std_logic lab=INT1}
C {lab_pin.sym} 8300 -120 0 1 {name=l359 sig_type=std_logic lab=VSS}
T {wire load} 8320 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8600 -150 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 8600 -180 0 1 {name=l362 sig_type=std_logic lab=PRE2_N}
C {lab_pin.sym} 8600 -120 0 1 {name=l363 sig_type=std_logic lab=VSS}
T {wire load} 8620 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8900 -150 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 8900 -180 0 1 {name=l366 sig_type=std_logic lab=INT2}
C {lab_pin.sym} 8900 -120 0 1 {name=l367 sig_type=std_logic lab=VSS}
T {wire load} 8920 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9200 -150 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 9200 -180 0 1 {name=l370 sig_type=std_logic lab=SCLK}
C {lab_pin.sym} 9200 -120 0 1 {name=l371 sig_type=std_logic lab=VSS}
T {wire load} 9220 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 9500 -150 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 9500 -180 0 1 {name=l374 sig_type=std_logic lab=FCLK}
C {lab_pin.sym} 9500 -120 0 1 {name=l375 sig_type=std_logic lab=VSS}
T {wire load} 9520 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8000 50 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 8000 20 0 1 {name=l378 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 8000 80 0 1 {name=l379 sig_type=std_logic lab=VSS}
T {wire load} 8020 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8300 50 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 8300 20 0 1 {name=l382 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 8300 80 0 1 {name=l383 sig_type=std_logic lab=VSS}
T {wire load} 8320 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8300 200 0 0 {name=C10 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 8300 170 0 1 {name=l384 sig_type=std_logic lab=INT1_N}
C {lab_pin.sym} 8300 230 0 1 {name=l385 sig_type=std_logic lab=VSS}
T {wire load} 8320 225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8900 200 0 0 {name=C11 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 8900 170 0 1 {name=l386 sig_type=std_logic lab=INT2_N}
C {lab_pin.sym} 8900 230 0 1 {name=l387 sig_type=std_logic lab=VSS}
T {wire load} 8920 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 60 0 0 {name=M57 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 30 0 1 {name=le1a sig_type=std_logic lab=int1_stack2}
C {lab_pin.sym} 4380 60 0 0 {name=le1b sig_type=std_logic lab=EN}
C {lab_pin.sym} 4420 90 0 1 {name=le1c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 60 0 1 {name=le1d sig_type=std_logic lab=VSS}
T {INT1 is high while EN is low, so the steering switches to VDD are off and the stage draws no leakage} 4460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -300 0 0 {name=M58 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -330 0 1 {name=le2a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 -300 0 0 {name=le2b sig_type=std_logic lab=EN}
C {lab_pin.sym} 4420 -270 0 1 {name=le2c sig_type=std_logic lab=INT1}
C {lab_pin.sym} 4420 -300 0 1 {name=le2d sig_type=std_logic lab=VDD}
T {second input of the INT1 gate} 4460 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1260 0 0 {name=M59 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1230 0 1 {name=le3a sig_type=std_logic lab=int2_stack2}
C {lab_pin.sym} 4380 1260 0 0 {name=le3b sig_type=std_logic lab=EN}
C {lab_pin.sym} 4420 1290 0 1 {name=le3c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 1260 0 1 {name=le3d sig_type=std_logic lab=VSS}
T {as M57} 4460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 860 0 0 {name=M60 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 830 0 1 {name=le4a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 860 0 0 {name=le4b sig_type=std_logic lab=EN}
C {lab_pin.sym} 4420 890 0 1 {name=le4c sig_type=std_logic lab=INT2}
C {lab_pin.sym} 4420 860 0 1 {name=le4d sig_type=std_logic lab=VDD}
T {as M58} 4460 880 0 0 0.2 0.2 {}
