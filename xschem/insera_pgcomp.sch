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
C {ipin.sym} -400 -480 0 0 {name=p5 lab=PGH}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=VOUT}
C {opin.sym} -400 -390 0 0 {name=p8 lab=Y}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=BIAS_EN}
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
C {lab_pin.sym} 1020 -500 0 1 {name=l12 lab=VIN}
T {input pair, 100 um2 each for the 8 mV offset (3 sigma); well on VIN, so the 1 uA tail carries no well capacitance and follows PGT up the wake-up ramp without drawing charge from the divider} 1110 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -500 0 0 {name=M2 W=20 L=5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -470 0 1 {name=l13 lab=X2}
C {lab_pin.sym} 1380 -500 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 1420 -530 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1420 -500 0 1 {name=l16 lab=VIN}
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
T {UPPER COMPARATOR AND OUTPUT CLAMP} 2400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -500 0 0 {name=MPU W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -470 0 1 {name=l200 lab=TAILH}
C {lab_pin.sym} 2380 -500 0 0 {name=l201 lab=IB}
C {lab_pin.sym} 2420 -530 0 1 {name=l202 lab=VIN}
C {lab_pin.sym} 2420 -500 0 1 {name=l203 lab=VIN}
T {upper tail, 1 uA} 2510 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -500 0 0 {name=MU1A W=3 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -470 0 1 {name=l204 lab=XH}
C {lab_pin.sym} 2780 -500 0 0 {name=l205 lab=PGH}
C {lab_pin.sym} 2820 -530 0 1 {name=l206 lab=TAILH}
C {lab_pin.sym} 2820 -500 0 1 {name=l207 lab=TAILH}
T {upper pair in equal units, four on PGH; two on VREF feed the clamp and two the flag} 2910 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -500 0 0 {name=MU1B W=3 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -470 0 1 {name=l208 lab=XH}
C {lab_pin.sym} 3180 -500 0 0 {name=l209 lab=PGH}
C {lab_pin.sym} 3220 -530 0 1 {name=l210 lab=TAILH}
C {lab_pin.sym} 3220 -500 0 1 {name=l211 lab=TAILH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -500 0 0 {name=MU1C W=3 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 -470 0 1 {name=l212 lab=XH}
C {lab_pin.sym} 3580 -500 0 0 {name=l213 lab=PGH}
C {lab_pin.sym} 3620 -530 0 1 {name=l214 lab=TAILH}
C {lab_pin.sym} 3620 -500 0 1 {name=l215 lab=TAILH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -250 0 0 {name=MU1D W=3 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -220 0 1 {name=l216 lab=XH}
C {lab_pin.sym} 2380 -250 0 0 {name=l217 lab=PGH}
C {lab_pin.sym} 2420 -280 0 1 {name=l218 lab=TAILH}
C {lab_pin.sym} 2420 -250 0 1 {name=l219 lab=TAILH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -250 0 0 {name=MU2A W=3 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -220 0 1 {name=l220 lab=CIN}
C {lab_pin.sym} 2780 -250 0 0 {name=l221 lab=VREF}
C {lab_pin.sym} 2820 -280 0 1 {name=l222 lab=TAILH}
C {lab_pin.sym} 2820 -250 0 1 {name=l223 lab=TAILH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -250 0 0 {name=MU2B W=3 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -220 0 1 {name=l224 lab=CIN}
C {lab_pin.sym} 3180 -250 0 0 {name=l225 lab=VREF}
C {lab_pin.sym} 3220 -280 0 1 {name=l226 lab=TAILH}
C {lab_pin.sym} 3220 -250 0 1 {name=l227 lab=TAILH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -250 0 0 {name=MU2C W=3 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 -220 0 1 {name=l228 lab=XF}
C {lab_pin.sym} 3580 -250 0 0 {name=l229 lab=VREF}
C {lab_pin.sym} 3620 -280 0 1 {name=l230 lab=TAILH}
C {lab_pin.sym} 3620 -250 0 1 {name=l231 lab=TAILH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MU2D W=3 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 30 0 1 {name=l232 lab=XF}
C {lab_pin.sym} 2380 0 0 0 {name=l233 lab=VREF}
C {lab_pin.sym} 2420 -30 0 1 {name=l234 lab=TAILH}
C {lab_pin.sym} 2420 0 0 1 {name=l235 lab=TAILH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MUDA W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l236 lab=XH}
C {lab_pin.sym} 2780 0 0 0 {name=l237 lab=XH}
C {lab_pin.sym} 2820 30 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l239 lab=VSS}
T {load diode, four units} 2910 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MUDB W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -30 0 1 {name=l240 lab=XH}
C {lab_pin.sym} 3180 0 0 0 {name=l241 lab=XH}
C {lab_pin.sym} 3220 30 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 3220 0 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MUDC W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 -30 0 1 {name=l244 lab=XH}
C {lab_pin.sym} 3580 0 0 0 {name=l245 lab=XH}
C {lab_pin.sym} 3620 30 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 250 0 0 {name=MUDD W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 220 0 1 {name=l248 lab=XH}
C {lab_pin.sym} 2380 250 0 0 {name=l249 lab=XH}
C {lab_pin.sym} 2420 280 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l251 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 250 0 0 {name=MUMA W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 220 0 1 {name=l252 lab=CIN}
C {lab_pin.sym} 2780 250 0 0 {name=l253 lab=XH}
C {lab_pin.sym} 2820 280 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 2820 250 0 1 {name=l255 lab=VSS}
T {two units against two VREF units: the clamp path turns on at PGH = VREF, with no hysteresis} 2910 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 250 0 0 {name=MUMB W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 220 0 1 {name=l256 lab=CIN}
C {lab_pin.sym} 3180 250 0 0 {name=l257 lab=XH}
C {lab_pin.sym} 3220 280 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 3220 250 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 250 0 0 {name=MUYA W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 220 0 1 {name=l260 lab=FLAG}
C {lab_pin.sym} 3580 250 0 0 {name=l261 lab=XH}
C {lab_pin.sym} 3620 280 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 3620 250 0 1 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 500 0 0 {name=MUYB W=1 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 470 0 1 {name=l264 lab=FLAG}
C {lab_pin.sym} 2380 500 0 0 {name=l265 lab=XH}
C {lab_pin.sym} 2420 530 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 2420 500 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 500 0 0 {name=MCU W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 530 0 1 {name=l268 lab=FLAG}
C {lab_pin.sym} 2780 500 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 2820 470 0 1 {name=l270 lab=XF}
C {lab_pin.sym} 2820 500 0 1 {name=l271 lab=XF}
T {flag cascode with its body on its source, so the flag swing does not kick TAILH and PGH} 2910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 500 0 0 {name=MCLU W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 530 0 1 {name=l272 lab=VSS}
C {lab_pin.sym} 3180 500 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 3220 470 0 1 {name=l274 lab=FLAG}
C {lab_pin.sym} 3220 500 0 1 {name=l275 lab=FLAG}
T {holds FLAG near |Vtp|, so MCU stays saturated} 3310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 500 0 0 {name=MYU W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 470 0 1 {name=l276 lab=OUT2}
C {lab_pin.sym} 3580 500 0 0 {name=l277 lab=FLAG}
C {lab_pin.sym} 3620 530 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 3620 500 0 1 {name=l279 lab=VSS}
T {pulls the second stage low above the window, so the start-up hold of MP6 covers this path too} 3710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 750 0 0 {name=MPHA W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 780 0 1 {name=l280 lab=HYSA}
C {lab_pin.sym} 2380 750 0 0 {name=l281 lab=IB}
C {lab_pin.sym} 2420 720 0 1 {name=l282 lab=VIN}
C {lab_pin.sym} 2420 750 0 1 {name=l283 lab=VIN}
T {about 20 nA into FLAG while Y is low, so Y returns near 104.8 %} 2510 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 750 0 0 {name=MPHB W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 780 0 1 {name=l284 lab=HYS}
C {lab_pin.sym} 2780 750 0 0 {name=l285 lab=IB}
C {lab_pin.sym} 2820 720 0 1 {name=l286 lab=HYSA}
C {lab_pin.sym} 2820 750 0 1 {name=l287 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 750 0 0 {name=MPHS W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 780 0 1 {name=l288 lab=FLAG}
C {lab_pin.sym} 3180 750 0 0 {name=l289 lab=Y}
C {lab_pin.sym} 3220 720 0 1 {name=l290 lab=HYS}
C {lab_pin.sym} 3220 750 0 1 {name=l291 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1000 0 0 {name=MG W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 970 0 1 {name=l292 lab=CIN}
C {lab_pin.sym} 2380 1000 0 0 {name=l293 lab=CIN}
C {lab_pin.sym} 2420 1030 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 2420 1000 0 1 {name=l295 lab=VSS}
T {clamp path in current: the excess of the VREF units flows into this diode and is multiplied 24, 30 and 240 times} 2510 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1000 0 0 {name=MGM W=24 L=0.5 nf=24 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 970 0 1 {name=l296 lab=GPD}
C {lab_pin.sym} 2780 1000 0 0 {name=l297 lab=CIN}
C {lab_pin.sym} 2820 1030 0 1 {name=l298 lab=VSS}
C {lab_pin.sym} 2820 1000 0 1 {name=l299 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1000 0 0 {name=MPD W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 1030 0 1 {name=l300 lab=GPD}
C {lab_pin.sym} 3180 1000 0 0 {name=l301 lab=GPD}
C {lab_pin.sym} 3220 970 0 1 {name=l302 lab=VIN}
C {lab_pin.sym} 3220 1000 0 1 {name=l303 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 1000 0 0 {name=MPR W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1030 0 1 {name=l304 lab=GPD}
C {lab_pin.sym} 3580 1000 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 3620 970 0 1 {name=l306 lab=VIN}
C {lab_pin.sym} 3620 1000 0 1 {name=l307 lab=VIN}
T {a few hundred kOhm to VIN: takes the leakage of MGM at ff_hot, which the next two stages would multiply into the clamp} 3710 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1250 0 0 {name=MPL W=45 L=0.5 nf=9 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1280 0 1 {name=l308 lab=LIM}
C {lab_pin.sym} 2380 1250 0 0 {name=l309 lab=LG}
C {lab_pin.sym} 2420 1220 0 1 {name=l310 lab=VIN}
C {lab_pin.sym} 2420 1250 0 1 {name=l311 lab=VIN}
T {limits the clamp to about 48 mA at ss_cold and 56 mA at ff_hot} 2510 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1250 0 0 {name=MPM W=60 L=0.5 nf=30 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1280 0 1 {name=l312 lab=CG}
C {lab_pin.sym} 2780 1250 0 0 {name=l313 lab=GPD}
C {lab_pin.sym} 2820 1220 0 1 {name=l314 lab=LIM}
C {lab_pin.sym} 2820 1250 0 1 {name=l315 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1250 0 0 {name=MCD W=1 L=0.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 1220 0 1 {name=l316 lab=CG}
C {lab_pin.sym} 3180 1250 0 0 {name=l317 lab=CG}
C {lab_pin.sym} 3220 1280 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 3220 1250 0 1 {name=l319 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 1250 0 0 {name=RCG W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 1220 0 1 {name=l320 lab=CG}
C {lab_pin.sym} 3600 1280 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 3580 1250 0 0 {name=l322 lab=VSS}
T {100 kOhm: holds CG near VSS against the leakage of MPM inside the window and in shutdown} 3710 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1500 0 0 {name=MCLP W=240 L=0.6 nf=48 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1470 0 1 {name=l323 lab=VOUT}
C {lab_pin.sym} 2380 1500 0 0 {name=l324 lab=CG}
C {lab_pin.sym} 2420 1530 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 2420 1500 0 1 {name=l326 lab=VSS}
T {clamp: about 30 mA with 2 V on its gate at every corner; L 0.6 keeps its leakage near 40 nA at ff_hot} 2510 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1500 0 0 {name=CL W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 1 {name=l327 lab=CIN}
C {lab_pin.sym} 2800 1530 0 1 {name=l328 lab=VOUT}
T {60 fF lead from VOUT, so the clamp settles on 2 nF without ringing; kept small because a fast rise of VOUT inside the window injects through it} 2910 1460 0 0 0.2 0.2 {}
C {capa.sym} 2400 1750 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 2400 1720 0 1 {name=l329 lab=CIN}
C {lab_pin.sym} 2400 1780 0 1 {name=l330 lab=VSS}
T {estimated wire load} 2510 1710 0 0 0.2 0.2 {}
C {capa.sym} 2800 1750 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 2800 1720 0 1 {name=l331 lab=TAILH}
C {lab_pin.sym} 2800 1780 0 1 {name=l332 lab=VSS}
T {estimated wire load} 2910 1710 0 0 0.2 0.2 {}
C {capa.sym} 3200 1750 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 3200 1720 0 1 {name=l333 lab=CG}
C {lab_pin.sym} 3200 1780 0 1 {name=l334 lab=VSS}
T {estimated wire load} 3310 1710 0 0 0.2 0.2 {}
C {capa.sym} 3600 1750 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 3600 1720 0 1 {name=l335 lab=GPD}
C {lab_pin.sym} 3600 1780 0 1 {name=l336 lab=VIN}
T {estimated wire load} 3710 1710 0 0 0.2 0.2 {}
C {capa.sym} 2400 2000 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 2400 1970 0 1 {name=l337 lab=FLAG}
C {lab_pin.sym} 2400 2030 0 1 {name=l338 lab=VSS}
T {estimated wire load} 2510 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2250 0 0 {name=MRLA W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 2280 0 1 {name=l339 lab=LGA}
C {lab_pin.sym} 2380 2250 0 0 {name=l340 lab=VSS}
C {lab_pin.sym} 2420 2220 0 1 {name=l341 lab=IB}
C {lab_pin.sym} 2420 2250 0 1 {name=l342 lab=VIN}
T {about 1.6 MOhm with CLG: the clamp drive waits about 1 us after the bias starts, because the rising tail kicks PGH up by as much as 150 mV} 2510 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2250 0 0 {name=MRLB W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 2280 0 1 {name=l343 lab=LGB}
C {lab_pin.sym} 2780 2250 0 0 {name=l344 lab=VSS}
C {lab_pin.sym} 2820 2220 0 1 {name=l345 lab=LGA}
C {lab_pin.sym} 2820 2250 0 1 {name=l346 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 2250 0 0 {name=MRLC W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 2280 0 1 {name=l347 lab=LGC}
C {lab_pin.sym} 3180 2250 0 0 {name=l348 lab=VSS}
C {lab_pin.sym} 3220 2220 0 1 {name=l349 lab=LGB}
C {lab_pin.sym} 3220 2250 0 1 {name=l350 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 2250 0 0 {name=MRLD W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 2280 0 1 {name=l351 lab=LG}
C {lab_pin.sym} 3580 2250 0 0 {name=l352 lab=VSS}
C {lab_pin.sym} 3620 2220 0 1 {name=l353 lab=LGC}
C {lab_pin.sym} 3620 2250 0 1 {name=l354 lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2500 0 0 {name=CLG W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 2470 0 1 {name=l355 lab=LG}
C {lab_pin.sym} 2400 2530 0 1 {name=l356 lab=VIN}
T {0.5 pF} 2510 2460 0 0 0.2 0.2 {}
T {TAIL KEEPERS} 4200 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 -500 0 0 {name=MKT W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4320 -530 0 1 {name=lk0s lab=VOUT}
C {lab_pin.sym} 4280 -500 0 0 {name=lk0g lab=BIAS_EN}
C {lab_pin.sym} 4320 -500 0 1 {name=lk0b lab=VIN}
C {lab_pin.sym} 4320 -470 0 1 {name=lk0d lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 -250 0 0 {name=MKH W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4320 -280 0 1 {name=lk1s lab=VOUT}
C {lab_pin.sym} 4280 -250 0 0 {name=lk1g lab=BIAS_EN}
C {lab_pin.sym} 4320 -250 0 1 {name=lk1b lab=VIN}
C {lab_pin.sym} 4320 -220 0 1 {name=lk1d lab=TAILH}
T {on in shutdown: each tail waits on a charged output and comes down through its pair at enable, rather than climbing on the tail current while the pair's gate capacitance pulls PGT and PGH; an empty output gives no current} 4400 -560 0 0 0.2 0.2 {}
