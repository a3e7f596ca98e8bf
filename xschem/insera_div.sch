v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output divider of 110 equal res_high_po units with a feed-forward capacitor; opened at the bottom in shutdown.} -420 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=VOUT}
C {opin.sym} -400 -310 0 0 {name=p2 lab=FB}
C {opin.sym} -400 -280 0 0 {name=p3 lab=PGT}
C {opin.sym} -400 -250 0 0 {name=p6 lab=PGH}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 -190 0 0 {name=p5 lab=BIAS_EN}

C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RT[66:0] W=0.35 L=10.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=VOUT,NT[65:0]}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=NT[65:0],PGT}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
T {67 units VOUT to PGT; 11.3 kOhm each, 1.25 MOhm in all, 2.65 uA. Narrow units keep the string RC near 10 ns, so FB follows a 5 V/us wake-up ramp} 40 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RM[2:0] W=0.35 L=10.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l4 lab=PGT,NM[1:0]}
C {lab_pin.sym} 0 30 0 1 {name=l5 lab=NM[1:0],FB}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VSS}
T {3 units PGT to FB: PGT is 1.2 V at 93.0 % of 3.3 V} 40 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RH[1:0] W=0.35 L=10.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l16 lab=FB,NH0}
C {lab_pin.sym} 0 130 0 1 {name=l17 lab=NH0,PGH}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=VSS}
T {2 units FB to PGH: PGH is 1.2 V at 105.3 % of 3.3 V} 40 90 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RB[37:0] W=0.35 L=10.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l7 lab=PGH,NB[36:0]}
C {lab_pin.sym} 0 230 0 1 {name=l8 lab=NB[36:0],DB}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=VSS}
T {38 units PGH to the switch: with RH, FB is 4/11 of VOUT} 40 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 350 0 0 {name=MSW W=10 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 320 0 1 {name=l10 lab=DB}
C {lab_pin.sym} -20 350 0 0 {name=l11 lab=BIAS_EN}
C {lab_pin.sym} 20 350 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 380 0 1 {name=l13 lab=VSS}
T {opens the divider in shutdown; about 0.2 kOhm, under 0.1 % of the bottom leg} 60 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CFF W=7.4 L=8.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l14 lab=FB}
C {lab_pin.sym} 300 30 0 1 {name=l15 lab=VOUT}
T {feed-forward, 0.13 pF: sized against the FB node's small-signal capacitance with the amplifier input, for a flat division past both crossovers; on the wake-up ramp the input pair's capacitance rides on its tail, and FB leads 4/11 of VOUT by up to about 70 mV at ss_cold} 340 -10 0 0 0.2 0.2 {}
