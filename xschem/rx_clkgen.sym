v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 150 80 150 {}
L 4 -80 -110 -80 150 {}
L 4 80 -110 80 150 {}
L 4 -100 -90 -80 -90 {}
T {CLK} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {EN} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {MODE} -75 -56 0 0 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {VDD} 75 -96 0 1 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {VSS} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {PRE1_N} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {INT1} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {PRE2_N} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {INT2} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {SCLK} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {FCLK} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {FAST} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {SLOW} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {INT1_N} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
T {INT2_N} 75 124 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=VDD dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=VSS dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=CLK dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=EN dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=MODE dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=PRE1_N dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=INT1 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=PRE2_N dir=out}
B 5 97.5 7.5 102.5 12.5 {name=INT2 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=SCLK dir=out}
B 5 97.5 47.5 102.5 52.5 {name=FCLK dir=out}
B 5 97.5 67.5 102.5 72.5 {name=FAST dir=out}
B 5 97.5 87.5 102.5 92.5 {name=SLOW dir=out}
B 5 97.5 107.5 102.5 112.5 {name=INT1_N dir=out}
B 5 97.5 127.5 102.5 132.5 {name=INT2_N dir=out}
T {@symname} -60 155 0 0 0.25 0.25 {}
T {@name} -60 -135 0 0 0.25 0.25 {}
