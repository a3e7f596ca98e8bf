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
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=VIN dir=inout}
T {VIN} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VSS dir=inout}
T {VSS} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VREF dir=in}
T {VREF} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=VDD18 dir=in}
T {VDD18} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=BIAS_EN dir=in}
T {BIAS_EN} -65 24 0 0 0.2 0.2 {}
L 4 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=SUP_OK dir=out}
T {SUP_OK} 65 -56 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=HOLD dir=out}
T {HOLD} 65 -36 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.2 0.2 {}
