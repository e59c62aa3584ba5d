v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -55 80 -55 {}
L 4 -80 55 80 55 {}
L 4 -80 -55 -80 55 {}
L 4 80 -55 80 55 {}
L 4 -80 -35 -100 -35 {}
T {AP} -75 -41 0 0 0.2 0.2 {}
L 4 -80 -15 -100 -15 {}
T {AN} -75 -21 0 0 0.2 0.2 {}
L 4 -80 5 -100 5 {}
T {VCM2} -75 -1 0 0 0.2 0.2 {}
L 4 -80 25 -100 25 {}
T {PRE_N} -75 19 0 0 0.2 0.2 {}
L 4 80 -35 100 -35 {}
T {VDD} 75 -41 0 1 0.2 0.2 {}
L 4 80 -15 100 -15 {}
T {VSS} 75 -21 0 1 0.2 0.2 {}
L 4 80 5 100 5 {}
T {YP} 75 -1 0 1 0.2 0.2 {}
L 4 80 25 100 25 {}
T {YN} 75 19 0 1 0.2 0.2 {}
B 5 97.5 -37.5 102.5 -32.5 {name=VDD dir=inout}
B 5 97.5 -17.5 102.5 -12.5 {name=VSS dir=inout}
B 5 -102.5 -37.5 -97.5 -32.5 {name=AP dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=AN dir=in}
B 5 97.5 2.5 102.5 7.5 {name=YP dir=out}
B 5 97.5 22.5 102.5 27.5 {name=YN dir=out}
B 5 -102.5 2.5 -97.5 7.5 {name=VCM2 dir=in}
B 5 -102.5 22.5 -97.5 27.5 {name=PRE_N dir=in}
T {@symname} -60 65 0 0 0.25 0.25 {}
T {@name} -60 -85 0 0 0.25 0.25 {}
