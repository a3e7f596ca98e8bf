v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=PGT}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=IB}
C {opin.sym} -400 -450 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=MPB W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -470 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 220 -530 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 220 -500 0 1 {name=l4 lab=VIN}
T {bias diode, the bias block sinks 1 uA} 310 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -500 0 0 {name=MPT W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -470 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 580 -500 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 620 -530 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 620 -500 0 1 {name=l8 lab=VIN}
T {tail, 1 uA} 710 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -500 0 0 {name=M1 W=20 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -470 0 1 {name=l9 lab=X1}
C {lab_pin.sym} 980 -500 0 0 {name=l10 lab=PGT}
C {lab_pin.sym} 1020 -530 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1020 -500 0 1 {name=l12 lab=TAIL}
T {input pair, 100 um2 each for the 8 mV offset (3 sigma)} 1110 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -500 0 0 {name=M2 W=20 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -470 0 1 {name=l13 lab=X2}
C {lab_pin.sym} 1380 -500 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 1420 -530 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1420 -500 0 1 {name=l16 lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -250 0 0 {name=MC1 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -220 0 1 {name=l17 lab=OUT1}
C {lab_pin.sym} 180 -250 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 220 -280 0 1 {name=l19 lab=X1}
C {lab_pin.sym} 220 -250 0 1 {name=l20 lab=TAIL}
T {cascodes with the gate at VSS: they hold the pair drains still, so a trip kicks little charge into PGT} 310 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -250 0 0 {name=MC2 W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -220 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 580 -250 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 620 -280 0 1 {name=l23 lab=X2}
C {lab_pin.sym} 620 -250 0 1 {name=l24 lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -250 0 0 {name=MCL W=8 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -220 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 980 -250 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1020 -280 0 1 {name=l27 lab=OUT1}
C {lab_pin.sym} 1020 -250 0 1 {name=l28 lab=TAIL}
T {clamp, wider than MC1: takes the excess current of M1 just below X1, so MC1 stays saturated and X1 does not follow OUT1} 1110 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -250 0 0 {name=MN3A W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -280 0 1 {name=l29 lab=D2}
C {lab_pin.sym} 1380 -250 0 0 {name=l30 lab=D2}
C {lab_pin.sym} 1420 -220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 -250 0 1 {name=l32 lab=VSS}
T {load diode, eight equal units} 1510 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN3B W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l33 lab=D2}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 220 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN3C W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MN3D W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=D2}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MN3E W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l45 lab=D2}
C {lab_pin.sym} 1380 0 0 0 {name=l46 lab=D2}
C {lab_pin.sym} 1420 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 250 0 0 {name=MN3F W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 220 0 1 {name=l49 lab=D2}
C {lab_pin.sym} 180 250 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 220 280 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=MN3G W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 220 0 1 {name=l53 lab=D2}
C {lab_pin.sym} 580 250 0 0 {name=l54 lab=D2}
C {lab_pin.sym} 620 280 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 250 0 0 {name=MN3H W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 220 0 1 {name=l57 lab=D2}
C {lab_pin.sym} 980 250 0 0 {name=l58 lab=D2}
C {lab_pin.sym} 1020 280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 250 0 0 {name=MN4A W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 220 0 1 {name=l61 lab=OUT1}
C {lab_pin.sym} 1380 250 0 0 {name=l62 lab=D2}
C {lab_pin.sym} 1420 280 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 250 0 1 {name=l64 lab=VSS}
T {mirror, five units always on} 1510 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 500 0 0 {name=MN4B W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 470 0 1 {name=l65 lab=OUT1}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=D2}
C {lab_pin.sym} 220 530 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MN4C W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 1 {name=l69 lab=OUT1}
C {lab_pin.sym} 580 500 0 0 {name=l70 lab=D2}
C {lab_pin.sym} 620 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 500 0 0 {name=MN4D W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 470 0 1 {name=l73 lab=OUT1}
C {lab_pin.sym} 980 500 0 0 {name=l74 lab=D2}
C {lab_pin.sym} 1020 530 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MN4E W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 470 0 1 {name=l77 lab=OUT1}
C {lab_pin.sym} 1380 500 0 0 {name=l78 lab=D2}
C {lab_pin.sym} 1420 530 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 500 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 750 0 0 {name=MN5A W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 720 0 1 {name=l81 lab=HS}
C {lab_pin.sym} 180 750 0 0 {name=l82 lab=D2}
C {lab_pin.sym} 220 780 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 220 750 0 1 {name=l84 lab=VSS}
T {three more units, on only while Y is high: the rising trip needs 1.6 times the current in M2} 310 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 750 0 0 {name=MN5B W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 720 0 1 {name=l85 lab=HS}
C {lab_pin.sym} 580 750 0 0 {name=l86 lab=D2}
C {lab_pin.sym} 620 780 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 750 0 0 {name=MN5C W=1.5 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 720 0 1 {name=l89 lab=HS}
C {lab_pin.sym} 980 750 0 0 {name=l90 lab=D2}
C {lab_pin.sym} 1020 780 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 750 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 750 0 0 {name=MNW W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 720 0 1 {name=l93 lab=OUT1}
C {lab_pin.sym} 1380 750 0 0 {name=l94 lab=Y}
C {lab_pin.sym} 1420 780 0 1 {name=l95 lab=HS}
C {lab_pin.sym} 1420 750 0 1 {name=l96 lab=VSS}
T {hysteresis switch on the drain side: at the source its swing would couple into D2 through the gate of MN5 and undo the trip} 1510 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1000 0 0 {name=MP6 W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1030 0 1 {name=l97 lab=OUT2}
C {lab_pin.sym} 180 1000 0 0 {name=l98 lab=IBF}
C {lab_pin.sym} 220 970 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 220 1000 0 1 {name=l100 lab=VIN}
T {second stage, 0.5 uA} 310 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=MN7 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l101 lab=OUT2}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=OUT1}
C {lab_pin.sym} 620 1030 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l104 lab=VSS}
T {sized to sink 0.5 uA with OUT1 at the clamp level at ss_cold} 710 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MN8A W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 970 0 1 {name=l105 lab=OUT2}
C {lab_pin.sym} 980 1000 0 0 {name=l106 lab=VREF}
C {lab_pin.sym} 1020 1030 0 1 {name=l107 lab=PD}
C {lab_pin.sym} 1020 1000 0 1 {name=l108 lab=VSS}
T {weak pull-down gated by VREF, two in series at the longest L: 0.06 to 0.15 uA against 0.5 uA from MP6, holds Y low while IB is idle} 1110 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1000 0 0 {name=MN8B W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 970 0 1 {name=l109 lab=PD}
C {lab_pin.sym} 1380 1000 0 0 {name=l110 lab=VREF}
C {lab_pin.sym} 1420 1030 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1250 0 0 {name=MPI1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1280 0 1 {name=l113 lab=YB}
C {lab_pin.sym} 180 1250 0 0 {name=l114 lab=OUT2}
C {lab_pin.sym} 220 1220 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 220 1250 0 1 {name=l116 lab=VIN}
T {output inverters} 310 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1250 0 0 {name=MNI1 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1220 0 1 {name=l117 lab=YB}
C {lab_pin.sym} 580 1250 0 0 {name=l118 lab=OUT2}
C {lab_pin.sym} 620 1280 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 620 1250 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1250 0 0 {name=MPI2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1280 0 1 {name=l121 lab=Y}
C {lab_pin.sym} 980 1250 0 0 {name=l122 lab=YB}
C {lab_pin.sym} 1020 1220 0 1 {name=l123 lab=VIN}
C {lab_pin.sym} 1020 1250 0 1 {name=l124 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1250 0 0 {name=MNI2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1220 0 1 {name=l125 lab=Y}
C {lab_pin.sym} 1380 1250 0 0 {name=l126 lab=YB}
C {lab_pin.sym} 1420 1280 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1420 1250 0 1 {name=l128 lab=VSS}
C {capa.sym} 200 1500 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 200 1470 0 1 {name=l129 lab=TAIL}
C {lab_pin.sym} 200 1530 0 1 {name=l130 lab=VSS}
T {estimated wire load} 310 1460 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 600 1470 0 1 {name=l131 lab=OUT1}
C {lab_pin.sym} 600 1530 0 1 {name=l132 lab=VSS}
T {estimated wire load} 710 1460 0 0 0.2 0.2 {}
C {capa.sym} 1000 1500 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 1000 1470 0 1 {name=l133 lab=D2}
C {lab_pin.sym} 1000 1530 0 1 {name=l134 lab=VSS}
T {estimated wire load} 1110 1460 0 0 0.2 0.2 {}
C {capa.sym} 1400 1500 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 1400 1470 0 1 {name=l135 lab=OUT2}
C {lab_pin.sym} 1400 1530 0 1 {name=l136 lab=VSS}
T {estimated wire load} 1510 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1000 0 0 {name=MRF W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 970 0 1 {name=l130 lab=IB}
C {lab_pin.sym} 1780 1000 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1820 1000 0 1 {name=l132 lab=VIN}
C {lab_pin.sym} 1820 1030 0 1 {name=l133 lab=IBF}
T {about 0.4 MOhm to the second stage's gate, so its pull-up starts after the first stage has settled and Y stays low while the bias starts} 1910 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1250 0 0 {name=CF W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 1 {name=l134 lab=IBF}
C {lab_pin.sym} 1800 1280 0 1 {name=l135 lab=VIN}
T {0.5 pF: 0.2 us with MRF} 1910 1210 0 0 0.2 0.2 {}
