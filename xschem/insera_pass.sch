v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Segmented pass device with sense fingers, segment gate switches, the shutdown ties and the wake-up preload.} -420 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -540 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -510 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=PGATE}
C {iopin.sym} -400 -450 0 0 {name=p4 lab=VOUT}
C {opin.sym} -400 -420 0 0 {name=p5 lab=ISNS}
C {ipin.sym} -400 -390 0 0 {name=p6 lab=GATE_EN}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=SEG0}
C {ipin.sym} -400 -330 0 0 {name=p8 lab=SEG1}
C {ipin.sym} -400 -300 0 0 {name=p9 lab=SEG2}
C {ipin.sym} -400 -270 0 0 {name=p10 lab=SEG3}
C {ipin.sym} -400 -240 0 0 {name=p11 lab=SEG4}
C {ipin.sym} -400 -210 0 0 {name=p12 lab=PRELOAD}
T {binary-weighted segments at L=0.5: each enable at most doubles the width; 5 um fingers} -60 -640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=MP0 W=125 L=0.5 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -530 0 1 {name=lp0s lab=VIN}
C {lab_pin.sym} -20 -500 0 0 {name=lp0g lab=SG0}
C {lab_pin.sym} 20 -500 0 1 {name=lp0b lab=VIN}
C {lab_pin.sym} 20 -470 0 1 {name=lp0d lab=VOUT}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -350 0 0 {name=MS0 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -380 0 1 {name=ls0s lab=VIN}
C {lab_pin.sym} -20 -350 0 0 {name=ls0g lab=SG0}
C {lab_pin.sym} 20 -350 0 1 {name=ls0b lab=VIN}
C {lab_pin.sym} 20 -320 0 1 {name=ls0d lab=ISNS}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=MP1 W=125 L=0.5 nf=25 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -530 0 1 {name=lp1s lab=VIN}
C {lab_pin.sym} 180 -500 0 0 {name=lp1g lab=SG1}
C {lab_pin.sym} 220 -500 0 1 {name=lp1b lab=VIN}
C {lab_pin.sym} 220 -470 0 1 {name=lp1d lab=VOUT}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -350 0 0 {name=MS1 W=0.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -380 0 1 {name=ls1s lab=VIN}
C {lab_pin.sym} 180 -350 0 0 {name=ls1g lab=SG1}
C {lab_pin.sym} 220 -350 0 1 {name=ls1b lab=VIN}
C {lab_pin.sym} 220 -320 0 1 {name=ls1d lab=ISNS}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -500 0 0 {name=MP2 W=250 L=0.5 nf=50 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -530 0 1 {name=lp2s lab=VIN}
C {lab_pin.sym} 380 -500 0 0 {name=lp2g lab=SG2}
C {lab_pin.sym} 420 -500 0 1 {name=lp2b lab=VIN}
C {lab_pin.sym} 420 -470 0 1 {name=lp2d lab=VOUT}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -350 0 0 {name=MS2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -380 0 1 {name=ls2s lab=VIN}
C {lab_pin.sym} 380 -350 0 0 {name=ls2g lab=SG2}
C {lab_pin.sym} 420 -350 0 1 {name=ls2b lab=VIN}
C {lab_pin.sym} 420 -320 0 1 {name=ls2d lab=ISNS}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -500 0 0 {name=MP3 W=500 L=0.5 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -530 0 1 {name=lp3s lab=VIN}
C {lab_pin.sym} 580 -500 0 0 {name=lp3g lab=SG3}
C {lab_pin.sym} 620 -500 0 1 {name=lp3b lab=VIN}
C {lab_pin.sym} 620 -470 0 1 {name=lp3d lab=VOUT}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -350 0 0 {name=MS3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -380 0 1 {name=ls3s lab=VIN}
C {lab_pin.sym} 580 -350 0 0 {name=ls3g lab=SG3}
C {lab_pin.sym} 620 -350 0 1 {name=ls3b lab=VIN}
C {lab_pin.sym} 620 -320 0 1 {name=ls3d lab=ISNS}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -500 0 0 {name=MP4 W=1000 L=0.5 nf=200 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -530 0 1 {name=lp4s lab=VIN}
C {lab_pin.sym} 780 -500 0 0 {name=lp4g lab=SG4}
C {lab_pin.sym} 820 -500 0 1 {name=lp4b lab=VIN}
C {lab_pin.sym} 820 -470 0 1 {name=lp4d lab=VOUT}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -350 0 0 {name=MS4 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -380 0 1 {name=ls4s lab=VIN}
C {lab_pin.sym} 780 -350 0 0 {name=ls4g lab=SG4}
C {lab_pin.sym} 820 -350 0 1 {name=ls4b lab=VIN}
C {lab_pin.sym} 820 -320 0 1 {name=ls4d lab=ISNS}
T {sense fingers: 1/250 of each segment, drains to the bias block} -60 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=MTN[4:0] W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 1 {name=ltn1 lab=PGATE}
C {lab_pin.sym} -20 -150 0 0 {name=ltn2 lab=SEG4,SEG3,SEG2,SEG1,SEG0}
C {lab_pin.sym} 20 -150 0 1 {name=ltn3 lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=ltn4 lab=SG4,SG3,SG2,SG1,SG0}
T {gate switches: the PMOS half carries the pass gate near VIN, the NMOS half in dropout} -60 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -150 0 0 {name=MTP[4:0] W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -180 0 1 {name=ltp1 lab=PGATE}
C {lab_pin.sym} 180 -150 0 0 {name=ltp2 lab=SEGB4,SEGB3,SEGB2,SEGB1,SEGB0}
C {lab_pin.sym} 220 -150 0 1 {name=ltp3 lab=VIN}
C {lab_pin.sym} 220 -120 0 1 {name=ltp4 lab=SG4,SG3,SG2,SG1,SG0}
T {300 Ohm on, pole far above the loop} 260 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -150 0 0 {name=MPU[4:0] W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -180 0 1 {name=lpu1 lab=VIN}
C {lab_pin.sym} 380 -150 0 0 {name=lpu2 lab=SEG4,SEG3,SEG2,SEG1,SEG0}
C {lab_pin.sym} 420 -150 0 1 {name=lpu3 lab=VIN}
C {lab_pin.sym} 420 -120 0 1 {name=lpu4 lab=SG4,SG3,SG2,SG1,SG0}
T {disabled segment gate tied to VIN} 460 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 50 0 0 {name=MIP[4:0] W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 20 0 1 {name=lip1 lab=VIN}
C {lab_pin.sym} -20 50 0 0 {name=lip2 lab=SEG4,SEG3,SEG2,SEG1,SEG0}
C {lab_pin.sym} 20 50 0 1 {name=lip3 lab=VIN}
C {lab_pin.sym} 20 80 0 1 {name=lip4 lab=SEGB4,SEGB3,SEGB2,SEGB1,SEGB0}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MIN[4:0] W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=lin1 lab=SEGB4,SEGB3,SEGB2,SEGB1,SEGB0}
C {lab_pin.sym} -20 200 0 0 {name=lin2 lab=SEG4,SEG3,SEG2,SEG1,SEG0}
C {lab_pin.sym} 20 200 0 1 {name=lin3 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=lin4 lab=VSS}
T {segment enable inverters} -60 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 50 0 0 {name=MTIE W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 20 0 1 {name=lti1 lab=VIN}
C {lab_pin.sym} 380 50 0 0 {name=lti2 lab=GATE_EN}
C {lab_pin.sym} 420 50 0 1 {name=lti3 lab=VIN}
C {lab_pin.sym} 420 80 0 1 {name=lti4 lab=PGATE}
T {pass gate tied to VIN while GATE_EN is low} 460 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 50 0 0 {name=MGP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 20 0 1 {name=lgp1 lab=VIN}
C {lab_pin.sym} 580 50 0 0 {name=lgp2 lab=GATE_EN}
C {lab_pin.sym} 620 50 0 1 {name=lgp3 lab=VIN}
C {lab_pin.sym} 620 80 0 1 {name=lgp4 lab=GATE_ENB}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MGN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=lgn1 lab=GATE_ENB}
C {lab_pin.sym} 580 200 0 0 {name=lgn2 lab=GATE_EN}
C {lab_pin.sym} 620 200 0 1 {name=lgn3 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=lgn4 lab=VSS}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MPD W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=lpd1 lab=VOUT}
C {lab_pin.sym} 780 200 0 0 {name=lpd2 lab=GATE_ENB}
C {lab_pin.sym} 820 200 0 1 {name=lpd3 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=lpd4 lab=VSS}
T {about 2 kOhm: takes the 2 nF output below 100 mV within 20 us of the gate being tied, so a supervisor shutdown leaves no charged output, and holds VOUT near VSS against pass leakage} 860 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RPL W=2.85 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 70 0 1 {name=lrp1 lab=VOUT}
C {lab_pin.sym} 1000 130 0 1 {name=lrp2 lab=PLN}
C {lab_pin.sym} 980 100 0 0 {name=lrp3 lab=VSS}
T {preload 16.5 kOhm, 0.2 mA at 3.3 V: at 0.5 mA its release in the light range overshot by 50 mV and held the amplifier at its rail for 15 us at 10 uA} 1040 90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 250 0 0 {name=MPL W=20 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 220 0 1 {name=lpl1 lab=PLN}
C {lab_pin.sym} 980 250 0 0 {name=lpl2 lab=PRELOAD}
C {lab_pin.sym} 1020 250 0 1 {name=lpl3 lab=VSS}
C {lab_pin.sym} 1020 280 0 1 {name=lpl4 lab=VSS}

C {capa.sym} 1200 100 0 0 {name=CW1 value=50f m=1}
C {lab_pin.sym} 1200 70 0 1 {name=lcw1 lab=PGATE}
C {lab_pin.sym} 1200 130 0 1 {name=lcw2 lab=VSS}
T {estimated wire load of the gate bus} 1180 160 0 0 0.2 0.2 {}
