v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -75 80 -75 {}
L 4 -80 75 80 75 {}
L 4 -80 -75 -80 75 {}
L 4 80 -75 80 75 {}
L 4 -80 -55 -100 -55 {}
T {RXP} -75 -61 0 0 0.2 0.2 {}
L 4 -80 -35 -100 -35 {}
T {RXN} -75 -41 0 0 0.2 0.2 {}
L 4 80 -55 100 -55 {}
T {VDD} 75 -61 0 1 0.2 0.2 {}
L 4 80 -35 100 -35 {}
T {VSS} 75 -41 0 1 0.2 0.2 {}
L 4 80 -15 100 -15 {}
T {INP} 75 -21 0 1 0.2 0.2 {}
L 4 80 5 100 5 {}
T {INN} 75 -1 0 1 0.2 0.2 {}
L 4 80 25 100 25 {}
T {VCM2} 75 19 0 1 0.2 0.2 {}
L 4 80 45 100 45 {}
T {VCAS} 75 39 0 1 0.2 0.2 {}
B 5 97.5 -57.5 102.5 -52.5 {name=VDD dir=inout}
B 5 97.5 -37.5 102.5 -32.5 {name=VSS dir=inout}
B 5 -102.5 -57.5 -97.5 -52.5 {name=RXP dir=in}
B 5 -102.5 -37.5 -97.5 -32.5 {name=RXN dir=in}
B 5 97.5 -17.5 102.5 -12.5 {name=INP dir=out}
B 5 97.5 2.5 102.5 7.5 {name=INN dir=out}
B 5 97.5 22.5 102.5 27.5 {name=VCM2 dir=out}
B 5 97.5 42.5 102.5 47.5 {name=VCAS dir=out}
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -65 0 0 0.25 0.25 {}
