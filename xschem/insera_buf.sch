v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS source follower from the amplifier output to the pass gate, with the range-switched C1 at its input.} -420 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=OUT}
C {opin.sym} -400 -350 0 0 {name=p4 lab=DRV}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IFOL}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=GATE_EN}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=RANGE_HI}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MFD W=20 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IFOL}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=IFOL}
T {follower current mirror 1:1; Vsd stays near 0.3 V at 80 uA} -60 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=MFS W=20 L=1 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=IFOL}
C {lab_pin.sym} 220 -300 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 220 -270 0 1 {name=l8 lab=DRV}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MSF W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=DRV}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 220 -100 0 1 {name=l11 lab=DRV}
C {lab_pin.sym} 220 -70 0 1 {name=l12 lab=SFD}
T {follower, light part; body at source} 260 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 50 0 0 {name=MSW W=10 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 20 0 1 {name=l13 lab=SFD}
C {lab_pin.sym} 180 50 0 0 {name=l14 lab=GATE_EN}
C {lab_pin.sym} 220 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l16 lab=VSS}
T {opens the follower while the pass gate is tied to VIN} 260 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C1A W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 500 -70 0 1 {name=l18 lab=VIN}
T {C1 light, 0.2 pF; on VIN, so the amplifier output and the pass gate ride a fast VIN step} 530 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C1B W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 700 -70 0 1 {name=l20 lab=C1BOT}
T {C1 heavy adds 0.8 pF} 730 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 50 0 0 {name=MRS W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 20 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 660 50 0 0 {name=l22 lab=RANGE_LO}
C {lab_pin.sym} 700 50 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 700 80 0 1 {name=l24 lab=C1BOT}
T {range switch to VIN: 400 Ohm at 3.8 V keeps its zero above 500 MHz. Off in the light range, its junction and channel leakage hold C1BOT near VIN} 740 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 200 0 0 {name=MRIP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 170 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 660 200 0 0 {name=l32 lab=RANGE_HI}
C {lab_pin.sym} 700 200 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 700 230 0 1 {name=l34 lab=RANGE_LO}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 330 0 0 {name=MRIN W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 300 0 1 {name=l35 lab=RANGE_LO}
C {lab_pin.sym} 660 330 0 0 {name=l36 lab=RANGE_HI}
C {lab_pin.sym} 700 330 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 700 360 0 1 {name=l38 lab=VSS}
T {range inverter for the switch} 740 320 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MOP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} -20 -100 0 0 {name=l28 lab=GATE_EN}
C {lab_pin.sym} 20 -100 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 20 -70 0 1 {name=l30 lab=OUT}
T {Holds the amplifier output at VIN until GATE_EN rises. The ramp then starts from a pass device that is off, and the amplifier takes it into its Cc-limited slew instead of releasing a gate already pulled to the rail.} -200 -40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -350 -250 0 0 {name=MSFH W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -330 -280 0 1 {name=l39 lab=DRV}
C {lab_pin.sym} -370 -250 0 0 {name=l40 lab=OUT}
C {lab_pin.sym} -330 -250 0 1 {name=l41 lab=DRV}
C {lab_pin.sym} -330 -220 0 1 {name=l42 lab=SFDH}
T {follower, heavy part: cut with the range, so the follower's Vsg and the pass gate step less when its current falls tenfold at a hand-over to light} -300 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -350 200 0 0 {name=MFR W=10 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -330 170 0 1 {name=l43 lab=SFDH}
C {lab_pin.sym} -370 200 0 0 {name=l44 lab=RANGE_HI}
C {lab_pin.sym} -330 200 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -330 230 0 1 {name=l46 lab=SFD}
T {heavy part's switch} -300 190 0 0 0.2 0.2 {}
