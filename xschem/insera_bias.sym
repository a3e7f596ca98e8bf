v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -80 70 80 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=VIN dir=inout}
T {VIN} -65 -66 0 0 0.2 0.2 {}
L 4 90 -60 70 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=VSS dir=inout}
T {VSS} 65 -66 0 1 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=BIAS_EN dir=in}
T {BIAS_EN} -65 -46 0 0 0.2 0.2 {}
L 4 90 -40 70 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=RANGE_HI dir=in}
T {RANGE_HI} 65 -46 0 1 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=BOOST dir=in}
T {BOOST} -65 -26 0 0 0.2 0.2 {}
L 4 90 -20 70 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=ISNS dir=inout}
T {ISNS} 65 -26 0 1 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=ITAIL dir=inout}
T {ITAIL} -65 -6 0 0 0.2 0.2 {}
L 4 90 0 70 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=ISINK dir=inout}
T {ISINK} 65 -6 0 1 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=IFOL dir=inout}
T {IFOL} -65 14 0 0 0.2 0.2 {}
L 4 90 20 70 20 {}
B 5 87.5 17.5 92.5 22.5 {name=ICMP dir=inout}
T {ICMP} 65 14 0 1 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VCASN dir=out}
T {VCASN} -65 34 0 0 0.2 0.2 {}
L 4 90 40 70 40 {}
B 5 87.5 37.5 92.5 42.5 {name=VCASP dir=out}
T {VCASP} 65 34 0 1 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.2 0.2 {}
