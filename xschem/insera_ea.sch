v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input folded cascode. FB drives the mirror side, VREF the output side, whose fold node CX takes Cc.} -420 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=FB}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=CX}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=ITAIL}
C {iopin.sym} -400 -230 0 0 {name=p8 lab=ISINK}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=VCASN}
C {ipin.sym} -400 -170 0 0 {name=p10 lab=VCASP}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MTD W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ITAIL}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=ITAIL}
T {tail mirror 2:1, so the pair carries a larger share of the folding current and the sink and load mismatch reaches the input divided by a smaller gm ratio} -60 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=MT W=16 L=2 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=ITAIL}
C {lab_pin.sym} 220 -300 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 220 -270 0 1 {name=l8 lab=TAIL}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -150 0 0 {name=MIA W=40 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -180 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 -150 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 420 -150 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 -120 0 1 {name=l12 lab=FA}
T {input pair 80 um2 each: 1.3 mV sigma; weak inversion for gm/I. L stays 2 because longer units slow the boosted ramp by their TAIL and FB capacitance. Body on TAIL in a well of its own: with the body on VIN, the well junctions carried a VIN recharge onto TAIL and both inputs} 330 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -150 0 0 {name=MIB W=40 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -180 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 580 -150 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 620 -150 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 -120 0 1 {name=l16 lab=CX}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MSD W=80 L=10 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=ISINK}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ISINK}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l20 lab=VSS}
T {sink mirror 1:1; 800 um2 each. The sinks carry about 3.5 times half the tail, so their mismatch reaches the input multiplied by about that ratio. L=20 would halve it but slows the ISINK line in the boost; Vov 0.25 V at 30 uA} -60 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MSA W=80 L=10 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=FA}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=ISINK}
C {lab_pin.sym} 220 200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l24 lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MSB W=80 L=10 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=CX}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=ISINK}
C {lab_pin.sym} 420 200 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l28 lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 60 0 0 {name=MCA W=20 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 30 0 1 {name=l29 lab=XA}
C {lab_pin.sym} 180 60 0 0 {name=l30 lab=VCASN}
C {lab_pin.sym} 220 60 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l32 lab=FA}
T {cascodes: wide for gm at CX, which sets the inner pole gmc/Cc} 150 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 60 0 0 {name=MCB W=20 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 380 60 0 0 {name=l34 lab=VCASN}
C {lab_pin.sym} 420 60 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 90 0 1 {name=l36 lab=CX}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -300 0 0 {name=MPA W=40 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -330 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 780 -300 0 0 {name=l38 lab=XA}
C {lab_pin.sym} 820 -300 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 820 -270 0 1 {name=l40 lab=YA}
T {wide-swing cascoded load mirror; the cascodes hold both mirror drains near VCASP + Vsg, which removes the systematic offset of a simple mirror. L=4: the load is the largest offset term after the pair, but L=6 already puts the XA pole near the heavy-range crossover at 0.5 mA (43 deg at ff_hot)} 740 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MPB W=40 L=4 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -330 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=XA}
C {lab_pin.sym} 1020 -300 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 1020 -270 0 1 {name=l44 lab=YB}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -150 0 0 {name=MPCA W=40 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -180 0 1 {name=l51 lab=YA}
C {lab_pin.sym} 780 -150 0 0 {name=l52 lab=VCASP}
C {lab_pin.sym} 820 -150 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 820 -120 0 1 {name=l54 lab=XA}
T {load cascodes, wide for a small Vsg} 740 -100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -150 0 0 {name=MPCB W=40 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -180 0 1 {name=l55 lab=YB}
C {lab_pin.sym} 980 -150 0 0 {name=l56 lab=VCASP}
C {lab_pin.sym} 1020 -150 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 1020 -120 0 1 {name=l58 lab=OUT}
