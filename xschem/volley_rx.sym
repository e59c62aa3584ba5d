v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -40 -110 -40 -90 {}
T {VDD} -46 -85 0 0 0.2 0.2 {}
L 4 40 90 40 110 {}
T {VSS} 34 70 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {RXP} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {RXN} -95 -36 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {CLK} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {EN} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {MODE} -95 44 0 0 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {DOUT} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {READY} 95 -16 0 1 0.2 0.2 {}
B 5 -42.5 -112.5 -37.5 -107.5 {name=VDD dir=inout}
B 5 37.5 107.5 42.5 112.5 {name=VSS dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=RXP dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=RXN dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=CLK dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=EN dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=MODE dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=DOUT dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=READY dir=out}
T {@symname} -60 95 0 0 0.25 0.25 {}
T {@name} -60 -115 0 0 0.25 0.25 {}
