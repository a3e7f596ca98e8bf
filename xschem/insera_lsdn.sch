v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VDD18}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=A}
C {opin.sym} -400 -480 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -470 0 1 {name=l1 lab=AB}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 -530 0 1 {name=l3 lab=VDD18}
C {lab_pin.sym} 220 -500 0 1 {name=l4 lab=VDD18}
T {thick oxide: the gate sees VIN} 310 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -500 0 0 {name=MN1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -530 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 580 -500 0 0 {name=l6 lab=A}
C {lab_pin.sym} 620 -470 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 -500 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -500 0 0 {name=MP2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -470 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 980 -500 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 1020 -530 0 1 {name=l11 lab=VDD18}
C {lab_pin.sym} 1020 -500 0 1 {name=l12 lab=VDD18}
T {thick oxide too: a 01v8 PMOS here leaks 0.2 uA at ff_hot} 1110 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -500 0 0 {name=MN2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -530 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 1380 -500 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 1420 -470 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 -500 0 1 {name=l16 lab=VSS}
T {VIN is not connected inside. It is kept so that both shifters share one port list.} -400 -760 0 0 0.3 0.3 {}
