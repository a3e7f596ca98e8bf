v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=BIAS_EN}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=RANGE_HI}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=BOOST}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ISNS}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=ITAIL}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=ISINK}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=IFOL}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=ICMP}
C {opin.sym} -400 -300 0 0 {name=p11 lab=VCASN}
C {opin.sym} -400 -270 0 0 {name=p12 lab=VCASP}

T {CONTROL INVERTERS} -40 -1020 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -900 0 0 {name=MENP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -870 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=BIAS_EN}
C {lab_pin.sym} 20 -930 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VIN}
T {shutdown flag, no static current} 40 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -900 0 0 {name=MENN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 -930 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 200 -900 0 0 {name=l6 lab=BIAS_EN}
C {lab_pin.sym} 240 -870 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 -900 0 1 {name=l8 lab=VSS}
T {minimum logic device} 260 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -900 0 0 {name=MRHP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -870 0 1 {name=l9 lab=RANGE_B}
C {lab_pin.sym} 420 -900 0 0 {name=l10 lab=RANGE_HI}
C {lab_pin.sym} 460 -930 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 460 -900 0 1 {name=l12 lab=VIN}
T {drives the PMOS finger switches} 480 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -900 0 0 {name=MRHN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -930 0 1 {name=l13 lab=RANGE_B}
C {lab_pin.sym} 640 -900 0 0 {name=l14 lab=RANGE_HI}
C {lab_pin.sym} 680 -870 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 680 -900 0 1 {name=l16 lab=VSS}
T {minimum logic device} 700 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -700 0 0 {name=MBOP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -670 0 1 {name=l17 lab=BOOST_B}
C {lab_pin.sym} -20 -700 0 0 {name=l18 lab=BOOST}
C {lab_pin.sym} 20 -730 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20 -700 0 1 {name=l20 lab=VIN}
T {drives the PMOS boost switch} 40 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 -700 0 0 {name=MBON W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 -730 0 1 {name=l21 lab=BOOST_B}
C {lab_pin.sym} 200 -700 0 0 {name=l22 lab=BOOST}
C {lab_pin.sym} 240 -670 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 240 -700 0 1 {name=l24 lab=VSS}
T {minimum logic device} 260 -760 0 0 0.2 0.2 {}

T {BETA MULTIPLIER} 960 -1020 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -900 0 0 {name=MN1 W=16 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -930 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} 980 -900 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 1020 -870 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 -900 0 1 {name=l28 lab=VSS}
T {four units of W 4 L 2 at 0.5 uA each: moderate inversion for the flattest tempco, and four units because the core's mismatch sets every bias current and so the wake-up} 1040 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -900 0 0 {name=MN2[3:0] W=16 L=2 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 -930 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 1200 -900 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1240 -870 0 1 {name=l31 lab=NR}
C {lab_pin.sym} 1240 -900 0 1 {name=l32 lab=VSS}
T {K = 4, four times four units} 1260 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -900 0 0 {name=MP3 W=20 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -870 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 1420 -900 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1460 -930 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 1460 -900 0 1 {name=l36 lab=VIN}
T {four unit PMOS} 1480 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -900 0 0 {name=MP4 W=20 L=2 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -870 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 1640 -900 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1680 -930 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 1680 -900 0 1 {name=l40 lab=VIN}
T {four unit PMOS, diode} 1700 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1000 -700 0 0 {name=R1 W=4 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -730 0 1 {name=l41 lab=NR}
C {lab_pin.sym} 1000 -670 0 1 {name=l42 lab=NR1}
C {lab_pin.sym} 980 -700 0 0 {name=l43 lab=VSS}
T {W 4, so the core runs four units at 0.5 uA each with K = 4} 1040 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1220 -700 0 0 {name=R2 W=4 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -730 0 1 {name=l44 lab=NR1}
C {lab_pin.sym} 1220 -670 0 1 {name=l45 lab=NR2}
C {lab_pin.sym} 1200 -700 0 0 {name=l46 lab=VSS}
T {one of four equal segments} 1260 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1440 -700 0 0 {name=R3 W=4 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -730 0 1 {name=l47 lab=NR2}
C {lab_pin.sym} 1440 -670 0 1 {name=l48 lab=NR3}
C {lab_pin.sym} 1420 -700 0 0 {name=l49 lab=VSS}
T {one of four equal segments} 1480 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1660 -700 0 0 {name=R4 W=4 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -730 0 1 {name=l50 lab=NR3}
C {lab_pin.sym} 1660 -670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1640 -700 0 0 {name=l52 lab=VSS}
T {one of four equal segments} 1700 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -500 0 0 {name=MSDN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -530 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 980 -500 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 1020 -470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 -500 0 1 {name=l56 lab=VSS}
T {shutdown clamp} 1040 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 -500 0 0 {name=MSDP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 -470 0 1 {name=l57 lab=VBP}
C {lab_pin.sym} 1200 -500 0 0 {name=l58 lab=BIAS_EN}
C {lab_pin.sym} 1240 -530 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 1240 -500 0 1 {name=l60 lab=VIN}
T {shutdown clamp} 1260 -560 0 0 0.2 0.2 {}

C {capa.sym} 1440 -500 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 1440 -530 0 1 {name=l61 lab=VBN}
C {lab_pin.sym} 1440 -470 0 1 {name=l62 lab=VSS}
T {estimated wire load} 1480 -560 0 0 0.2 0.2 {}

C {capa.sym} 1660 -500 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} 1660 -530 0 1 {name=l63 lab=VBP}
C {lab_pin.sym} 1660 -470 0 1 {name=l64 lab=VSS}
T {estimated wire load} 1700 -560 0 0 0.2 0.2 {}

T {START-UP} 2160 -1020 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -900 0 0 {name=MSW1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -870 0 1 {name=l65 lab=SW1}
C {lab_pin.sym} 2180 -900 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 2220 -930 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 2220 -900 0 1 {name=l68 lab=VIN}
T {stack of two: weak pull-up of 1 to 3 uA, on only until the core runs} 2240 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 -900 0 0 {name=MSW2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 -870 0 1 {name=l69 lab=SW}
C {lab_pin.sym} 2400 -900 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 2440 -930 0 1 {name=l71 lab=SW1}
C {lab_pin.sym} 2440 -900 0 1 {name=l72 lab=VIN}
T {second of the stack} 2460 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -900 0 0 {name=MSWQ W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 -870 0 1 {name=l73 lab=SX}
C {lab_pin.sym} 2620 -900 0 0 {name=l74 lab=SQ}
C {lab_pin.sym} 2660 -930 0 1 {name=l75 lab=SW}
C {lab_pin.sym} 2660 -900 0 1 {name=l76 lab=VIN}
T {opened by SQ once the core runs} 2680 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 -900 0 0 {name=MSX W=32 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 -930 0 1 {name=l77 lab=SX}
C {lab_pin.sym} 2840 -900 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 2880 -870 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2880 -900 0 1 {name=l80 lab=VSS}
T {eight core units, beats the pull-up at every corner} 2900 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -700 0 0 {name=MSK W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -730 0 1 {name=l81 lab=VBP}
C {lab_pin.sym} 2180 -700 0 0 {name=l82 lab=SX}
C {lab_pin.sym} 2220 -670 0 1 {name=l83 lab=VBN}
C {lab_pin.sym} 2220 -700 0 1 {name=l84 lab=VSS}
T {kick from VBP into VBN} 2240 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 -700 0 0 {name=MSK2 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 -730 0 1 {name=l85 lab=VBP2}
C {lab_pin.sym} 2400 -700 0 0 {name=l86 lab=SX}
C {lab_pin.sym} 2440 -670 0 1 {name=l87 lab=VBN2}
C {lab_pin.sym} 2440 -700 0 1 {name=l88 lab=VSS}
T {same kick for the distribution lines, whose diodes alone slew them in 0.5 us} 2460 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 -700 0 0 {name=MSKC W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 -730 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 2620 -700 0 0 {name=l90 lab=SX}
C {lab_pin.sym} 2660 -670 0 1 {name=l91 lab=VCASN}
C {lab_pin.sym} 2660 -700 0 1 {name=l92 lab=VSS}
T {precharges VCASN to about 1 V, which 0.5 uA would take 1 us to reach} 2680 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -700 0 0 {name=MSQ W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 -670 0 1 {name=l93 lab=SQ}
C {lab_pin.sym} 2840 -700 0 0 {name=l94 lab=VBP2}
C {lab_pin.sym} 2880 -730 0 1 {name=l95 lab=VIN}
C {lab_pin.sym} 2880 -700 0 1 {name=l96 lab=VIN}
T {gate on VBP2, so the slow rise of SQ does not couple into the core} 2900 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -500 0 0 {name=MSQN W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -530 0 1 {name=l97 lab=SQ}
C {lab_pin.sym} 2180 -500 0 0 {name=l98 lab=SX}
C {lab_pin.sym} 2220 -470 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2220 -500 0 1 {name=l100 lab=VSS}
T {holds SQ low while SX is high} 2240 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 -500 0 0 {name=MSRX W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 -530 0 1 {name=l101 lab=SX}
C {lab_pin.sym} 2400 -500 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 2440 -470 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2440 -500 0 1 {name=l104 lab=VSS}
T {reset in shutdown} 2460 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 -500 0 0 {name=MSRQ W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 -530 0 1 {name=l105 lab=SQ}
C {lab_pin.sym} 2620 -500 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 2660 -470 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2660 -500 0 1 {name=l108 lab=VSS}
T {reset in shutdown} 2680 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 -500 0 0 {name=CSX W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2860 -530 0 1 {name=l109 lab=VIN}
C {lab_pin.sym} 2860 -470 0 1 {name=l110 lab=SX}
T {SX follows a fast VIN ramp, so the kick starts with VIN} 2900 -560 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -300 0 0 {name=CSQ W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 1 {name=l111 lab=SQ}
C {lab_pin.sym} 2200 -270 0 1 {name=l112 lab=VSS}
T {holds SQ low against coupling from VIN during a ramp} 2240 -360 0 0 0.2 0.2 {}

T {CASCODE GATES} 3360 -1020 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -900 0 0 {name=MCN W=5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 -870 0 1 {name=l113 lab=VCASN}
C {lab_pin.sym} 3380 -900 0 0 {name=l114 lab=VBP2}
C {lab_pin.sym} 3420 -930 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 3420 -900 0 1 {name=l116 lab=VIN}
T {0.5 uA} 3440 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3620 -900 0 0 {name=MCND W=0.7 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3640 -930 0 1 {name=l117 lab=VCASN}
C {lab_pin.sym} 3600 -900 0 0 {name=l118 lab=VCASN}
C {lab_pin.sym} 3640 -870 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3640 -900 0 1 {name=l120 lab=VSS}
T {long diode: VT plus about 0.45 V} 3660 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 -900 0 0 {name=CCN W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3840 -930 0 1 {name=l121 lab=VCASN}
C {lab_pin.sym} 3840 -870 0 1 {name=l122 lab=VSS}
T {0.5 pF} 3880 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 -900 0 0 {name=MCNS W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4080 -930 0 1 {name=l123 lab=VCASN}
C {lab_pin.sym} 4040 -900 0 0 {name=l124 lab=ENB}
C {lab_pin.sym} 4080 -870 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 4080 -900 0 1 {name=l126 lab=VSS}
T {shutdown clamp} 4100 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -700 0 0 {name=MCP W=16 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 -730 0 1 {name=l127 lab=VCASP}
C {lab_pin.sym} 3380 -700 0 0 {name=l128 lab=VBN2}
C {lab_pin.sym} 3420 -670 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 3420 -700 0 1 {name=l130 lab=VSS}
T {2 uA, so VCASP settles in 0.3 us, before the pass gate is released} 3440 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 -700 0 0 {name=MCPD W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3640 -670 0 1 {name=l131 lab=VCASP}
C {lab_pin.sym} 3600 -700 0 0 {name=l132 lab=VCASP}
C {lab_pin.sym} 3640 -730 0 1 {name=l133 lab=VIN}
C {lab_pin.sym} 3640 -700 0 1 {name=l134 lab=VIN}
T {long diode: VT plus about 0.75 V, so the load mirror under the cascodes keeps 0.6 V at 25 uA} 3660 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3840 -700 0 0 {name=CCP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3840 -730 0 1 {name=l135 lab=VCASP}
C {lab_pin.sym} 3840 -670 0 1 {name=l136 lab=VIN}
T {0.1 pF} 3880 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4060 -700 0 0 {name=MCPS W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4080 -670 0 1 {name=l137 lab=VCASP}
C {lab_pin.sym} 4040 -700 0 0 {name=l138 lab=BIAS_EN}
C {lab_pin.sym} 4080 -730 0 1 {name=l139 lab=VIN}
C {lab_pin.sym} 4080 -700 0 1 {name=l140 lab=VIN}
T {shutdown clamp} 4100 -760 0 0 0.2 0.2 {}

T {DISTRIBUTION} 4560 -1020 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 -900 0 0 {name=MD[5:0] W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4620 -870 0 1 {name=l141 lab=VBN2}
C {lab_pin.sym} 4580 -900 0 0 {name=l142 lab=VBP}
C {lab_pin.sym} 4620 -930 0 1 {name=l143 lab=VIN}
C {lab_pin.sym} 4620 -900 0 1 {name=l144 lab=VIN}
T {3 uA into a diode outside the core loop, so finger switching does not upset the core} 4640 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4820 -900 0 0 {name=MNB[2:0] W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4840 -930 0 1 {name=l145 lab=VBN2}
C {lab_pin.sym} 4800 -900 0 0 {name=l146 lab=VBN2}
C {lab_pin.sym} 4840 -870 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 4840 -900 0 1 {name=l148 lab=VSS}
T {gate line of the NMOS outputs: 1 uA a unit} 4860 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5040 -900 0 0 {name=MPB[1:0] W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5060 -930 0 1 {name=l149 lab=VBP2}
C {lab_pin.sym} 5020 -900 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 5060 -870 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 5060 -900 0 1 {name=l152 lab=VSS}
T {1 uA from the core, so NMOS finger switching does not reach VBP2} 5080 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5260 -900 0 0 {name=MPBD W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5280 -870 0 1 {name=l153 lab=VBP2}
C {lab_pin.sym} 5240 -900 0 0 {name=l154 lab=VBP2}
C {lab_pin.sym} 5280 -930 0 1 {name=l155 lab=VIN}
C {lab_pin.sym} 5280 -900 0 1 {name=l156 lab=VIN}
T {gate line of the ISINK fingers: 1 uA a unit} 5300 -960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4600 -700 0 0 {name=MSDN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4620 -730 0 1 {name=l157 lab=VBN2}
C {lab_pin.sym} 4580 -700 0 0 {name=l158 lab=ENB}
C {lab_pin.sym} 4620 -670 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 4620 -700 0 1 {name=l160 lab=VSS}
T {shutdown clamp} 4640 -760 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4820 -700 0 0 {name=MSDP2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4840 -670 0 1 {name=l161 lab=VBP2}
C {lab_pin.sym} 4800 -700 0 0 {name=l162 lab=BIAS_EN}
C {lab_pin.sym} 4840 -730 0 1 {name=l163 lab=VIN}
C {lab_pin.sym} 4840 -700 0 1 {name=l164 lab=VIN}
T {shutdown clamp} 4860 -760 0 0 0.2 0.2 {}

C {capa.sym} 5040 -700 0 0 {name=CW5 m=1 value=10f}
C {lab_pin.sym} 5040 -730 0 1 {name=l165 lab=VBN2}
C {lab_pin.sym} 5040 -670 0 1 {name=l166 lab=VSS}
T {estimated wire load} 5080 -760 0 0 0.2 0.2 {}

C {capa.sym} 5260 -700 0 0 {name=CW6 m=1 value=10f}
C {lab_pin.sym} 5260 -730 0 1 {name=l167 lab=VBP2}
C {lab_pin.sym} 5260 -670 0 1 {name=l168 lab=VSS}
T {estimated wire load} 5300 -760 0 0 0.2 0.2 {}

T {ITAIL AND ICMP} -40 80 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MCMP W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l169 lab=ICMP}
C {lab_pin.sym} -20 200 0 0 {name=l170 lab=VBN2}
C {lab_pin.sym} 20 230 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l172 lab=VSS}
T {1 uA} 40 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 200 0 0 {name=MTL W=4 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 170 0 1 {name=l173 lab=ITAIL}
C {lab_pin.sym} 200 200 0 0 {name=l174 lab=VBN2}
C {lab_pin.sym} 240 230 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 240 200 0 1 {name=l176 lab=VSS}
T {light base 0.2 uA, L five times the unit} 260 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 200 0 0 {name=MTH W=4 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 170 0 1 {name=l177 lab=ITAIL}
C {lab_pin.sym} 420 200 0 0 {name=l178 lab=VBN2}
C {lab_pin.sym} 460 230 0 1 {name=l179 lab=STH}
C {lab_pin.sym} 460 200 0 1 {name=l180 lab=VSS}
T {heavy adds 0.8 uA} 480 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 200 0 0 {name=MTHS W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 170 0 1 {name=l181 lab=STH}
C {lab_pin.sym} 640 200 0 0 {name=l182 lab=RANGE_HI}
C {lab_pin.sym} 680 230 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 680 200 0 1 {name=l184 lab=VSS}
T {drop below 1 mV at 1 uA} 700 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MTHC W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l185 lab=STH}
C {lab_pin.sym} -20 400 0 0 {name=l186 lab=RANGE_B}
C {lab_pin.sym} 20 430 0 1 {name=l187 lab=VBN2}
C {lab_pin.sym} 20 400 0 1 {name=l188 lab=VSS}
T {weak tie of off fingers to their gate line, so they stop at once without loading it while the switch turns on} 40 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 400 0 0 {name=MTB[8:0] W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 240 370 0 1 {name=l189 lab=ITAIL}
C {lab_pin.sym} 200 400 0 0 {name=l190 lab=VBN2}
C {lab_pin.sym} 240 430 0 1 {name=l191 lab=STB}
C {lab_pin.sym} 240 400 0 1 {name=l192 lab=VSS}
T {boost adds 4.5 uA, 9 uA in the tail through its 2:1 mirror} 260 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 400 0 0 {name=MTBS W=20 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 370 0 1 {name=l193 lab=STB}
C {lab_pin.sym} 420 400 0 0 {name=l194 lab=BOOST}
C {lab_pin.sym} 460 430 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 460 400 0 1 {name=l196 lab=VSS}
T {drop below 2 mV at 10 uA} 480 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 400 0 0 {name=MTBC W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 370 0 1 {name=l197 lab=STB}
C {lab_pin.sym} 640 400 0 0 {name=l198 lab=BOOST_B}
C {lab_pin.sym} 680 430 0 1 {name=l199 lab=VBN2}
C {lab_pin.sym} 680 400 0 1 {name=l200 lab=VSS}
T {weak tie, as MTHC} 700 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MST W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l201 lab=ITAIL}
C {lab_pin.sym} -20 600 0 0 {name=l202 lab=ISNS}
C {lab_pin.sym} 20 630 0 1 {name=l203 lab=STS}
C {lab_pin.sym} 20 600 0 1 {name=l204 lab=VSS}
T {ISNS / 8} 40 540 0 0 0.2 0.2 {}

T {IFOL} 960 80 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MFL W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l205 lab=IFOL}
C {lab_pin.sym} 980 200 0 0 {name=l206 lab=VBN2}
C {lab_pin.sym} 1020 230 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l208 lab=VSS}
T {light base 0.5 uA} 1040 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 200 0 0 {name=MFH[14:0] W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 170 0 1 {name=l209 lab=IFOL}
C {lab_pin.sym} 1200 200 0 0 {name=l210 lab=VBN2}
C {lab_pin.sym} 1240 230 0 1 {name=l211 lab=SFH}
C {lab_pin.sym} 1240 200 0 1 {name=l212 lab=VSS}
T {heavy adds 15.5 uA} 1260 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 200 0 0 {name=MFHH W=4 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 170 0 1 {name=l213 lab=IFOL}
C {lab_pin.sym} 1420 200 0 0 {name=l214 lab=VBN2}
C {lab_pin.sym} 1460 230 0 1 {name=l215 lab=SFH}
C {lab_pin.sym} 1460 200 0 1 {name=l216 lab=VSS}
T {half unit} 1480 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 200 0 0 {name=MFHS W=40 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 170 0 1 {name=l217 lab=SFH}
C {lab_pin.sym} 1640 200 0 0 {name=l218 lab=RANGE_HI}
C {lab_pin.sym} 1680 230 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1680 200 0 1 {name=l220 lab=VSS}
T {drop below 2 mV at 16 uA: the fingers sit in moderate inversion} 1700 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MFHC W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 370 0 1 {name=l221 lab=SFH}
C {lab_pin.sym} 980 400 0 0 {name=l222 lab=RANGE_B}
C {lab_pin.sym} 1020 430 0 1 {name=l223 lab=VBN2}
C {lab_pin.sym} 1020 400 0 1 {name=l224 lab=VSS}
T {weak tie, as MTHC} 1040 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 400 0 0 {name=MFB[15:0] W=4 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1240 370 0 1 {name=l225 lab=IFOL}
C {lab_pin.sym} 1200 400 0 0 {name=l226 lab=VBN2}
C {lab_pin.sym} 1240 430 0 1 {name=l227 lab=SFB}
C {lab_pin.sym} 1240 400 0 1 {name=l228 lab=VSS}
T {boost adds 16 uA} 1260 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 400 0 0 {name=MFBS W=40 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 370 0 1 {name=l229 lab=SFB}
C {lab_pin.sym} 1420 400 0 0 {name=l230 lab=BOOST}
C {lab_pin.sym} 1460 430 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1460 400 0 1 {name=l232 lab=VSS}
T {drop below 2 mV at 16 uA} 1480 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 400 0 0 {name=MFBC W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 370 0 1 {name=l233 lab=SFB}
C {lab_pin.sym} 1640 400 0 0 {name=l234 lab=BOOST_B}
C {lab_pin.sym} 1680 430 0 1 {name=l235 lab=VBN2}
C {lab_pin.sym} 1680 400 0 1 {name=l236 lab=VSS}
T {weak tie, as MTHC} 1700 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MSF[9:0] W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l237 lab=IFOL}
C {lab_pin.sym} 980 600 0 0 {name=l238 lab=ISNS}
C {lab_pin.sym} 1020 630 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l240 lab=VSS}
T {1.25 ISNS} 1040 540 0 0 0.2 0.2 {}

T {ISINK} 2160 80 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 200 0 0 {name=MKL W=7 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 230 0 1 {name=l241 lab=ISINK}
C {lab_pin.sym} 2180 200 0 0 {name=l242 lab=VBP2}
C {lab_pin.sym} 2220 170 0 1 {name=l243 lab=VIN}
C {lab_pin.sym} 2220 200 0 1 {name=l244 lab=VIN}
T {light base 0.6 uA} 2240 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 200 0 0 {name=MKH[2:0] W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 230 0 1 {name=l245 lab=ISINK}
C {lab_pin.sym} 2400 200 0 0 {name=l246 lab=VBP2}
C {lab_pin.sym} 2440 170 0 1 {name=l247 lab=PKH}
C {lab_pin.sym} 2440 200 0 1 {name=l248 lab=VIN}
T {heavy adds 3.9 uA} 2460 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 200 0 0 {name=MKHH W=5 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 230 0 1 {name=l249 lab=ISINK}
C {lab_pin.sym} 2620 200 0 0 {name=l250 lab=VBP2}
C {lab_pin.sym} 2660 170 0 1 {name=l251 lab=PKH}
C {lab_pin.sym} 2660 200 0 1 {name=l252 lab=VIN}
T {half unit} 2680 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 200 0 0 {name=MKHS W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 230 0 1 {name=l253 lab=PKH}
C {lab_pin.sym} 2840 200 0 0 {name=l254 lab=RANGE_B}
C {lab_pin.sym} 2880 170 0 1 {name=l255 lab=VIN}
C {lab_pin.sym} 2880 200 0 1 {name=l256 lab=VIN}
T {drop below 5 mV at 4 uA} 2900 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 400 0 0 {name=MKB[10:0] W=5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 430 0 1 {name=l257 lab=ISINK}
C {lab_pin.sym} 2180 400 0 0 {name=l258 lab=VBP2}
C {lab_pin.sym} 2220 370 0 1 {name=l259 lab=PKB}
C {lab_pin.sym} 2220 400 0 1 {name=l260 lab=VIN}
T {boost adds 12 uA, so each folding sink carries 1.5 times the boosted tail and the slew rests on the tail alone} 2240 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 400 0 0 {name=MKBS W=20 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2440 430 0 1 {name=l261 lab=PKB}
C {lab_pin.sym} 2400 400 0 0 {name=l262 lab=BOOST_B}
C {lab_pin.sym} 2440 370 0 1 {name=l263 lab=VIN}
C {lab_pin.sym} 2440 400 0 1 {name=l264 lab=VIN}
T {drop below 5 mV at 12 uA} 2460 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 400 0 0 {name=MSS[3:0] W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2660 370 0 1 {name=l265 lab=ISP}
C {lab_pin.sym} 2620 400 0 0 {name=l266 lab=ISNS}
C {lab_pin.sym} 2660 430 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2660 400 0 1 {name=l268 lab=VSS}
T {ISNS / 2 into the PMOS turnaround} 2680 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 400 0 0 {name=MSPD[3:0] W=7 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 430 0 1 {name=l269 lab=ISP}
C {lab_pin.sym} 2840 400 0 0 {name=l270 lab=ISP}
C {lab_pin.sym} 2880 370 0 1 {name=l271 lab=VIN}
C {lab_pin.sym} 2880 400 0 1 {name=l272 lab=VIN}
T {PMOS turnaround, 12.5 uA a unit at the 100 uA inrush} 2900 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 600 0 0 {name=MSPO[3:0] W=7 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 630 0 1 {name=l273 lab=ISINK}
C {lab_pin.sym} 2180 600 0 0 {name=l274 lab=ISP}
C {lab_pin.sym} 2220 570 0 1 {name=l275 lab=VIN}
C {lab_pin.sym} 2220 600 0 1 {name=l276 lab=VIN}
T {ISP copied 1:1 into ISINK} 2240 540 0 0 0.2 0.2 {}

T {LOAD SENSE INPUT} 3360 80 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 200 0 0 {name=MSD[7:0] W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 170 0 1 {name=l277 lab=ISNS}
C {lab_pin.sym} 3380 200 0 0 {name=l278 lab=ISNS}
C {lab_pin.sym} 3420 230 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 3420 200 0 1 {name=l280 lab=VSS}
T {eight units: 1.0 V at 100 uA} 3440 140 0 0 0.2 0.2 {}

C {capa.sym} 3620 200 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 3620 170 0 1 {name=l281 lab=ISNS}
C {lab_pin.sym} 3620 230 0 1 {name=l282 lab=VSS}
T {estimated wire load} 3660 140 0 0 0.2 0.2 {}

C {capa.sym} 3840 200 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 3840 170 0 1 {name=l283 lab=ISP}
C {lab_pin.sym} 3840 230 0 1 {name=l284 lab=VSS}
T {estimated wire load} 3880 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 900 0 0 {name=MSTS W=20 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 870 0 1 {name=l901 lab=STS}
C {lab_pin.sym} -320 900 0 0 {name=l902 lab=BOOST_B}
C {lab_pin.sym} -280 930 0 1 {name=l903 lab=VSS}
C {lab_pin.sym} -280 900 0 1 {name=l904 lab=VSS}
T {The tail's load part is cut during boost. The inrush reaches the sense fingers, and a tail that followed it would speed up the very ramp that draws it.} -360 960 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6000 -700 0 0 {name=MSKI W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6020 -730 0 1 {name=l400 lab=VIN}
C {lab_pin.sym} 5980 -700 0 0 {name=l401 lab=SX}
C {lab_pin.sym} 6020 -670 0 1 {name=l402 lab=ISINK}
C {lab_pin.sym} 6020 -700 0 1 {name=l403 lab=VSS}
T {precharges the amplifier's sink line, whose 7 pF of gate the sink current alone charges in up to 0.5 us} 6040 -760 0 0 0.2 0.2 {}
