v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -800 -600 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -800 -570 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -800 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {ipin.sym} -800 -540 0 0 {name=p3 lab=INP}
C {lab_pin.sym} -800 -540 0 1 {name=l5 sig_type=std_logic lab=INP}
C {ipin.sym} -800 -510 0 0 {name=p4 lab=INN}
C {lab_pin.sym} -800 -510 0 1 {name=l7 sig_type=std_logic lab=INN}
C {ipin.sym} -800 -480 0 0 {name=p5 lab=CLK}
C {lab_pin.sym} -800 -480 0 1 {name=l9 sig_type=std_logic lab=CLK}
C {opin.sym} -800 -450 0 0 {name=p6 lab=Q}
C {lab_pin.sym} -800 -450 0 1 {name=l11 sig_type=std_logic lab=Q}
C {opin.sym} -800 -420 0 0 {name=p7 lab=QN}
C {ipin.sym} -800 -390 0 0 {name=p8 lab=EN}
C {lab_pin.sym} -800 -420 0 1 {name=l13 sig_type=std_logic lab=QN}
T {strongarm} -320 -700 0 0 0.4 0.4 {}
T {reset} -320 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -560 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -590 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -560 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -380 -530 0 1 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} -380 -560 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {reset, half a period to settle} -340 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -560 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -590 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -560 0 0 {name=l24 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 -530 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} -80 -560 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {reset, half a period to settle} -40 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -560 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -530 0 1 {name=l31 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 -560 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {reset, half a period to settle} 260 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -560 0 0 {name=l36 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 -530 0 1 {name=l37 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 -560 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {reset, half a period to settle} 560 -540 0 0 0.2 0.2 {}
T {latch} -320 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -400 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} -380 -370 0 1 {name=l44 sig_type=std_logic lab=outn}
C {lab_pin.sym} -380 -400 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {regeneration, small node cap} -340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -370 0 1 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 -400 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {regeneration, small node cap} 260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -290 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} -420 -260 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} -380 -230 0 1 {name=l56 sig_type=std_logic lab=xn}
C {lab_pin.sym} -380 -260 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {regeneration, small node cap} -340 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -260 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -230 0 1 {name=l62 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 -260 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {regeneration, small node cap} 260 -240 0 0 0.2 0.2 {}
T {input pair} -320 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l67 sig_type=std_logic lab=xn}
C {lab_pin.sym} -420 -100 0 0 {name=l68 sig_type=std_logic lab=INP}
C {lab_pin.sym} -380 -70 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} -380 -100 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {2 um2 for offset, short for gm/C} -340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l73 sig_type=std_logic lab=xp}
C {lab_pin.sym} 180 -100 0 0 {name=l74 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -70 0 1 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {2 um2 for offset, short for gm/C} 260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 10 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} -120 40 0 0 {name=l80 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -80 70 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 40 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {clocked tail, 13 nA leak at ff} -40 60 0 0 0.2 0.2 {}
T {buffers} 600 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -260 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 -230 0 1 {name=l88 sig_type=std_logic lab=outn_b}
C {lab_pin.sym} 620 -260 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {light equal load on both outputs} 660 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -140 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l92 sig_type=std_logic lab=outn_b}
C {lab_pin.sym} 580 -140 0 0 {name=l93 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 -110 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -140 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {light equal load on both outputs} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l99 sig_type=std_logic lab=outn_b}
C {lab_pin.sym} 620 30 0 1 {name=l100 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 620 0 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {isolates the latch state} 660 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l104 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 580 120 0 0 {name=l105 sig_type=std_logic lab=outn_b}
C {lab_pin.sym} 620 150 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {isolates the latch state} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=l111 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 -230 0 1 {name=l112 sig_type=std_logic lab=outp_b}
C {lab_pin.sym} 1020 -260 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {light equal load on both outputs} 1060 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l116 sig_type=std_logic lab=outp_b}
C {lab_pin.sym} 980 -140 0 0 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 -110 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -140 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {light equal load on both outputs} 1060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l123 sig_type=std_logic lab=outp_b}
C {lab_pin.sym} 1020 30 0 1 {name=l124 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1020 0 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {isolates the latch state} 1060 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l128 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 980 120 0 0 {name=l129 sig_type=std_logic lab=outp_b}
C {lab_pin.sym} 1020 150 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {isolates the latch state} 1060 140 0 0 0.2 0.2 {}
T {sr latch} 1400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -560 0 0 {name=l136 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1420 -530 0 1 {name=l137 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 -560 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {set} 1460 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -560 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -590 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -560 0 0 {name=l142 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1720 -530 0 1 {name=l143 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1720 -560 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {hold} 1760 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -420 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -450 0 1 {name=l147 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 -420 0 0 {name=l148 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1420 -390 0 1 {name=l149 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1420 -420 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {min stack, light load} 1460 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l153 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 1380 -300 0 0 {name=l154 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1420 -270 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -300 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {min stack, light load} 1460 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -560 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -590 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -560 0 0 {name=l160 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2120 -530 0 1 {name=l161 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2120 -560 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {reset} 2160 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -560 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -590 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -560 0 0 {name=l166 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 -530 0 1 {name=l167 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2420 -560 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {hold} 2460 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -420 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -450 0 1 {name=l171 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2080 -420 0 0 {name=l172 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2120 -390 0 1 {name=l173 sig_type=std_logic lab=qn_stack}
C {lab_pin.sym} 2120 -420 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {min stack, light load} 2160 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l177 sig_type=std_logic lab=qn_stack}
C {lab_pin.sym} 2080 -300 0 0 {name=l178 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 -270 0 1 {name=l179 sig_type=std_logic lab=qn_stack2}
C {lab_pin.sym} 2120 -300 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {min stack, light load} 2160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 1 {name=l181 sig_type=std_logic lab=qn_stack2}
C {lab_pin.sym} 2080 -180 0 0 {name=l182 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 -150 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -180 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {EN low sets QN: the latch never rests half way while the macro is off} 2160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -60 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -90 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -60 0 0 {name=l186 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 -30 0 1 {name=l187 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2120 -60 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {third input of the QN gate} 2160 -40 0 0 0.2 0.2 {}
