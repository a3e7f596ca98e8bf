v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -120 70 120 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=VIN dir=inout}
T {VIN} -65 -106 0 0 0.2 0.2 {}
L 4 90 -100 70 -100 {}
B 5 87.5 -102.5 92.5 -97.5 {name=VSS dir=inout}
T {VSS} 65 -106 0 1 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=FB dir=in}
T {FB} -65 -86 0 0 0.2 0.2 {}
L 4 90 -80 70 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=VREF dir=in}
T {VREF} 65 -86 0 1 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=OUT dir=out}
T {OUT} -65 -66 0 0 0.2 0.2 {}
L 4 90 -60 70 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=CX dir=inout}
T {CX} 65 -66 0 1 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=ITAIL dir=inout}
T {ITAIL} -65 -46 0 0 0.2 0.2 {}
L 4 90 -40 70 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=ISINK dir=inout}
T {ISINK} 65 -46 0 1 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VCASN dir=in}
T {VCASN} -65 -26 0 0 0.2 0.2 {}
L 4 90 -20 70 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=VCASP dir=in}
T {VCASP} 65 -26 0 1 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.2 0.2 {}
