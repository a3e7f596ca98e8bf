v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD18}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VIN}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=A}
C {opin.sym} -400 -480 0 0 {name=p5 lab=Y}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -470 0 1 {name=l1 lab=AB}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 -530 0 1 {name=l3 lab=VDD18}
C {lab_pin.sym} 220 -500 0 1 {name=l4 lab=VDD18}
T {input inverter on VDD18} 310 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -530 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 580 -500 0 0 {name=l6 lab=A}
C {lab_pin.sym} 620 -470 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 -500 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -470 0 1 {name=l9 lab=AD}
C {lab_pin.sym} 980 -500 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 1020 -530 0 1 {name=l11 lab=VDD18}
C {lab_pin.sym} 1020 -500 0 1 {name=l12 lab=VDD18}
T {second inverter gives the true phase} 1110 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -530 0 1 {name=l13 lab=AD}
C {lab_pin.sym} 1380 -500 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 1420 -470 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 -500 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -250 0 0 {name=MNS W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -280 0 1 {name=l17 lab=N1}
C {lab_pin.sym} 180 -250 0 0 {name=l18 lab=AD}
C {lab_pin.sym} 220 -220 0 1 {name=l19 lab=NS}
C {lab_pin.sym} 220 -250 0 1 {name=l20 lab=VSS}
T {set pull-down, wide: 1.62 V gate drive at ss_cold must overpower MP1} 310 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -250 0 0 {name=MNR W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -280 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 580 -250 0 0 {name=l22 lab=AB}
C {lab_pin.sym} 620 -220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l24 lab=VSS}
T {reset pull-down, same size as MNS} 710 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -250 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -220 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 980 -250 0 0 {name=l26 lab=N2}
C {lab_pin.sym} 1020 -280 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 1020 -250 0 1 {name=l28 lab=VIN}
T {latch PMOS, narrow and long so the pull-downs win} 1110 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -250 0 0 {name=MP2 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -220 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 1380 -250 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 1420 -280 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 1420 -250 0 1 {name=l32 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MNH W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 220 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l36 lab=VSS}
T {hold pull-down on N2 only, weak: sets the latch low while VDD18 is missing, off when Y is high} 310 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MOP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 620 -30 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=VIN}
T {output inverter for 50 fF plus a gate} 710 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MON W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=Y}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 1400 -30 0 1 {name=l45 lab=N1}
C {lab_pin.sym} 1400 30 0 1 {name=l46 lab=VSS}
T {estimated wire load} 1510 -40 0 0 0.2 0.2 {}
C {capa.sym} 200 250 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 200 220 0 1 {name=l47 lab=N2}
C {lab_pin.sym} 200 280 0 1 {name=l48 lab=VSS}
T {estimated wire load} 310 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 500 0 0 {name=MNSC W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=NS}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=HOLDB}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=VSS}
T {HOLD cuts the set path: at a VDD18 dip AD still half drives MNS, and a cut path needs no fight} 310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MNHD W=0.5 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=N2}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=HOLD}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=VSS}
T {HOLD resets the latch: about three times MP2 at the same gate drive, long for low leakage at ff_hot} 710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 500 0 0 {name=MHP W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 530 0 1 {name=l57 lab=HOLDB}
C {lab_pin.sym} 980 500 0 0 {name=l58 lab=HOLD}
C {lab_pin.sym} 1020 470 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 1020 500 0 1 {name=l60 lab=VIN}
T {HOLD inverter, long for low leakage} 1110 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MHN W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 470 0 1 {name=l61 lab=HOLDB}
C {lab_pin.sym} 1380 500 0 0 {name=l62 lab=HOLD}
C {lab_pin.sym} 1420 530 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 500 0 1 {name=l64 lab=VSS}
