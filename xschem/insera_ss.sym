v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -70 70 70 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=VIN dir=inout}
T {VIN} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VSS dir=inout}
T {VSS} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VREF dir=in}
T {VREF} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=GATE_EN dir=in}
T {GATE_EN} -65 -6 0 0 0.2 0.2 {}
L 4 90 -60 70 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=REF dir=out}
T {REF} 65 -66 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.2 0.2 {}
