v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -40 70 40 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VOUT dir=inout}
T {VOUT} -65 -26 0 0 0.2 0.2 {}
L 4 90 -20 70 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=CX dir=inout}
T {CX} 65 -26 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} -60 45 0 0 0.2 0.2 {}
