v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -900 0 0 {name=p101 lab=VDD}
C {iopin.sym} -1000 -860 0 0 {name=p102 lab=VSS}
C {ipin.sym} -980 -820 0 0 {name=p103 lab=EN}
C {opin.sym} -1020 -780 0 0 {name=p104 lab=VBN}
T {core} -700 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -760 0 0 {name=M3
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -620 -790 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -730 0 1 {name=p2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -660 -760 0 0 {name=p3 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -620 -760 0 1 {name=p4 sig_type=std_logic lab=VDD}
T {2u/2u: 1 uA, long for mirror accuracy} -570 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -560 0 0 {name=M4
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -620 -590 0 1 {name=p5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 -530 0 1 {name=p6 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -660 -560 0 0 {name=p7 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -620 -560 0 1 {name=p8 sig_type=std_logic lab=VDD}
T {copy of m3} -570 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -360 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -620 -390 0 1 {name=p9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -620 -330 0 1 {name=p10 sig_type=std_logic lab=drain2}
C {lab_pin.sym} -660 -360 0 0 {name=p11 sig_type=std_logic lab=EN}
C {lab_pin.sym} -620 -360 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {2u/0.13u: mV drop, stacks m2 when off} -570 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -240 0 0 {name=M2
l=1u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -620 -270 0 1 {name=p13 sig_type=std_logic lab=drain2}
C {lab_pin.sym} -620 -210 0 1 {name=p14 sig_type=std_logic lab=source2}
C {lab_pin.sym} -660 -240 0 0 {name=p15 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -620 -240 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {k = 8: eight fingers of m1} -570 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -620 -120 0 0 {name=R1
w=0.5e-6
l=148e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -620 -150 0 1 {name=p17 sig_type=std_logic lab=source2}
C {lab_pin.sym} -620 -90 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {148u x 0.5u, 76 k: 1 uA from 74 mV} -550 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 0 0 0 {name=M1
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -620 -30 0 1 {name=p19 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -620 30 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -660 0 0 0 {name=p21 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -620 0 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {8u/1u: 1 uA at 0.125 uA/sq, weak inversion} -570 -10 0 0 0.2 0.2 {}
T {output, 2.0 uA at tt} -100 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -760 0 0 {name=M5
l=2u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -790 0 1 {name=p23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -730 0 1 {name=p24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -60 -760 0 0 {name=p25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -760 0 1 {name=p26 sig_type=std_logic lab=VDD}
T {two fingers of m3: 2 uA} 30 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -560 0 0 {name=M6
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -590 0 1 {name=p27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -530 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -560 0 0 {name=p29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -560 0 1 {name=p30 sig_type=std_logic lab=VSS}
T {8u/2u in four fingers: 2 uA, fingered as the 2u/2u tail units} 30 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -20 -400 0 0 {name=C1
model=cap_cmim
w=33e-6
l=33e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -20 -430 0 1 {name=p31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -370 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {33u x 33u, 1.6 pF: 40 tail gates kick vbn under 5 mV} 50 -410 0 0 0.2 0.2 {}
T {power-down} 500 -900 0 0 0.4 0.4 {}
T {off devices use short L: the long lv nmos leaks more at ff, 85 C} 500 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -760 0 0 {name=M11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -790 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -730 0 1 {name=p36 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 540 -760 0 0 {name=p37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 -760 0 1 {name=p38 sig_type=std_logic lab=VDD}
T {inverter, minimum size} 630 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -640 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -670 0 1 {name=p39 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 580 -610 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -640 0 0 {name=p41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 -640 0 1 {name=p42 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 630 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -500 0 0 {name=M9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -530 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -470 0 1 {name=p44 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 540 -500 0 0 {name=p45 sig_type=std_logic lab=EN}
C {lab_pin.sym} 580 -500 0 1 {name=p46 sig_type=std_logic lab=VDD}
T {clamp, off mirror} 630 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -380 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -410 0 1 {name=p47 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 580 -350 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -380 0 0 {name=p49 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 580 -380 0 1 {name=p50 sig_type=std_logic lab=VSS}
T {clamp, zero core current} 630 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -260 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -290 0 1 {name=p51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -230 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -260 0 0 {name=p53 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 580 -260 0 1 {name=p54 sig_type=std_logic lab=VSS}
T {clamp, vbn to vss} 630 -270 0 0 0.2 0.2 {}
T {start-up} 1100 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -760 0 0 {name=M13
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -790 0 1 {name=p55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -730 0 1 {name=p56 sig_type=std_logic lab=start}
C {lab_pin.sym} 1140 -760 0 0 {name=p57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1180 -760 0 1 {name=p58 sig_type=std_logic lab=VDD}
T {sets start while en is low} 1230 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -640 0 0 {name=M14
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -670 0 1 {name=p59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -610 0 1 {name=p60 sig_type=std_logic lab=start}
C {lab_pin.sym} 1140 -640 0 0 {name=p61 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1180 -640 0 1 {name=p62 sig_type=std_logic lab=VDD}
T {0.15u/10u: weak, cut by hold once running} 1230 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -520 0 0 {name=M15
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -550 0 1 {name=p63 sig_type=std_logic lab=start}
C {lab_pin.sym} 1180 -490 0 1 {name=p64 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1140 -520 0 0 {name=p65 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1180 -520 0 1 {name=p66 sig_type=std_logic lab=VSS}
T {two fingers of m1: 2 uA beats m14} 1230 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -380 0 0 {name=M16
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -410 0 1 {name=p67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -350 0 1 {name=p68 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1140 -380 0 0 {name=p69 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 -380 0 1 {name=p70 sig_type=std_logic lab=VDD}
T {copy of m3: raises hold once running} 1230 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -260 0 0 {name=M17
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -290 0 1 {name=p71 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1180 -230 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -260 0 0 {name=p73 sig_type=std_logic lab=start}
C {lab_pin.sym} 1180 -260 0 1 {name=p74 sig_type=std_logic lab=VSS}
T {0.15u/1u: holds hold low until start falls} 1230 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -140 0 0 {name=M18
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -170 0 1 {name=p75 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 -110 0 1 {name=p76 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1140 -140 0 0 {name=p77 sig_type=std_logic lab=start}
C {lab_pin.sym} 1180 -140 0 1 {name=p78 sig_type=std_logic lab=VSS}
T {0.15u/1u: kick of some tens of uA} 1230 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -20 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -50 0 1 {name=p79 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1180 10 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -20 0 0 {name=p81 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1180 -20 0 1 {name=p82 sig_type=std_logic lab=VSS}
T {footer: no start-up current while en is low} 1230 -30 0 0 0.2 0.2 {}
T {the latch must power up kicking when en rises with the supply, so start is tied up and hold down} 1100 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 180 0 0 {name=C3
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1180 150 0 1 {name=p83 sig_type=std_logic lab=start}
C {lab_pin.sym} 1180 210 0 1 {name=p84 sig_type=std_logic lab=VDD}
T {6u x 6u: start follows a supply ramp} 1250 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 300 0 0 {name=C4
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1180 270 0 1 {name=p85 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1180 330 0 1 {name=p86 sig_type=std_logic lab=VSS}
T {6u x 6u: hold stays low on a supply ramp} 1250 290 0 0 0.2 0.2 {}
