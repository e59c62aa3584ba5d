v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -45 80 -45 {}
L 4 -80 45 80 45 {}
L 4 -80 -45 -80 45 {}
L 4 80 -45 80 45 {}
L 4 -80 -25 -100 -25 {}
T {VDD} -75 -31 0 0 0.2 0.2 {}
L 4 -80 -5 -100 -5 {}
T {VSS} -75 -11 0 0 0.2 0.2 {}
L 4 -80 15 -100 15 {}
T {EN} -75 9 0 0 0.2 0.2 {}
L 4 80 -25 100 -25 {}
T {VBN} 75 -31 0 1 0.2 0.2 {}
B 5 -102.5 -27.5 -97.5 -22.5 {name=VDD dir=inout}
B 5 -102.5 -7.5 -97.5 -2.5 {name=VSS dir=inout}
B 5 -102.5 12.5 -97.5 17.5 {name=EN dir=in}
B 5 97.5 -27.5 102.5 -22.5 {name=VBN dir=out}
T {@symname} -60 55 0 0 0.25 0.25 {}
T {@name} -60 -75 0 0 0.25 0.25 {}
