v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -140 70 140 {}
L 4 -90 -120 -70 -120 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=VIN dir=inout}
T {VIN} -65 -126 0 0 0.2 0.2 {}
L 4 90 -120 70 -120 {}
B 5 87.5 -122.5 92.5 -117.5 {name=VSS dir=inout}
T {VSS} 65 -126 0 1 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=PGATE dir=in}
T {PGATE} -65 -106 0 0 0.2 0.2 {}
L 4 90 -100 70 -100 {}
B 5 87.5 -102.5 92.5 -97.5 {name=VOUT dir=inout}
T {VOUT} 65 -106 0 1 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=ISNS dir=out}
T {ISNS} -65 -86 0 0 0.2 0.2 {}
L 4 90 -80 70 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=GATE_EN dir=in}
T {GATE_EN} 65 -86 0 1 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=SEG0 dir=in}
T {SEG0} -65 -66 0 0 0.2 0.2 {}
L 4 90 -60 70 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=SEG1 dir=in}
T {SEG1} 65 -66 0 1 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=SEG2 dir=in}
T {SEG2} -65 -46 0 0 0.2 0.2 {}
L 4 90 -40 70 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=SEG3 dir=in}
T {SEG3} 65 -46 0 1 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=SEG4 dir=in}
T {SEG4} -65 -26 0 0 0.2 0.2 {}
L 4 90 -20 70 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=PRELOAD dir=in}
T {PRELOAD} 65 -26 0 1 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.2 0.2 {}
