v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Soft start of the amplifier's reference: VREF through an RC, held at VSS while the pass gate is tied to VIN.} -420 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -250 0 0 {name=p4 lab=GATE_EN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=REF}

C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RSS W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=RT}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=REF}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
T {about 50 kOhm; with CSS a 0.2 us time constant, so REF passes a pre-charged FB at under 1.5 V/us of output} 40 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=CSS W=44 L=44 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l4 lab=REF}
C {lab_pin.sym} 300 -170 0 1 {name=l5 lab=VSS}
T {4 pF against a low RSS, so the input pair, whose body rides on TAIL, moves REF by a few mV at most} 330 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSD W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=GATE_ENB}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=VSS}
T {discharge; L 1 keeps its leakage at 125 C below 1 nA, 0.05 mV across RSS} 60 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MSS W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=VREF}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=GATE_EN}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=RT}
T {series switch: VREF carries no current while the gate is tied} 60 290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=GATE_EN}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VIN}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=GATE_ENB}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 150 0 0 {name=MIN W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 120 0 1 {name=l14 lab=GATE_ENB}
C {lab_pin.sym} 280 150 0 0 {name=l15 lab=GATE_EN}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 320 180 0 1 {name=l17 lab=VSS}

C {capa.sym} 600 0 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 600 -30 0 1 {name=l18 lab=REF}
C {lab_pin.sym} 600 30 0 1 {name=l19 lab=VSS}
T {wire to the amplifier's input, estimated} 630 -10 0 0 0.2 0.2 {}
