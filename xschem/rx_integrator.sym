v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -95 80 -95 {}
L 4 -80 115 80 115 {}
L 4 -80 -95 -80 115 {}
L 4 80 -95 80 115 {}
L 4 -80 -75 -100 -75 {}
T {INP} -75 -81 0 0 0.2 0.2 {}
L 4 -80 -55 -100 -55 {}
T {INN} -75 -61 0 0 0.2 0.2 {}
L 4 -80 -35 -100 -35 {}
T {PRE_N} -75 -41 0 0 0.2 0.2 {}
L 4 -80 -15 -100 -15 {}
T {INT} -75 -21 0 0 0.2 0.2 {}
L 4 -80 5 -100 5 {}
T {FAST} -75 -1 0 0 0.2 0.2 {}
L 4 -80 25 -100 25 {}
T {SLOW} -75 19 0 0 0.2 0.2 {}
L 4 -80 45 -100 45 {}
T {VBN} -75 39 0 0 0.2 0.2 {}
L 4 -80 65 -100 65 {}
T {VCAS} -75 59 0 0 0.2 0.2 {}
L 4 -80 85 -100 85 {}
T {INT_N} -75 79 0 0 0.2 0.2 {}
L 4 80 -75 100 -75 {}
T {VDD} 75 -81 0 1 0.2 0.2 {}
L 4 80 -55 100 -55 {}
T {VSS} 75 -61 0 1 0.2 0.2 {}
L 4 80 -35 100 -35 {}
T {OUTP} 75 -41 0 1 0.2 0.2 {}
L 4 80 -15 100 -15 {}
T {OUTN} 75 -21 0 1 0.2 0.2 {}
B 5 97.5 -77.5 102.5 -72.5 {name=VDD dir=inout}
B 5 97.5 -57.5 102.5 -52.5 {name=VSS dir=inout}
B 5 -102.5 -77.5 -97.5 -72.5 {name=INP dir=in}
B 5 -102.5 -57.5 -97.5 -52.5 {name=INN dir=in}
B 5 97.5 -37.5 102.5 -32.5 {name=OUTP dir=out}
B 5 97.5 -17.5 102.5 -12.5 {name=OUTN dir=out}
B 5 -102.5 -37.5 -97.5 -32.5 {name=PRE_N dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=INT dir=in}
B 5 -102.5 2.5 -97.5 7.5 {name=FAST dir=in}
B 5 -102.5 22.5 -97.5 27.5 {name=SLOW dir=in}
B 5 -102.5 42.5 -97.5 47.5 {name=VBN dir=in}
B 5 -102.5 62.5 -97.5 67.5 {name=VCAS dir=in}
B 5 -102.5 82.5 -97.5 87.5 {name=INT_N dir=in}
T {@symname} -60 125 0 0 0.25 0.25 {}
T {@name} -60 -125 0 0 0.25 0.25 {}
