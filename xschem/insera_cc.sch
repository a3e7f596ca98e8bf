v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Indirect compensation capacitor from VOUT to the source of the output-side cascode.} -420 -220 0 0 0.3 0.3 {}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 -110 0 0 {name=p2 lab=CX}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C[7:0] W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=CX}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VOUT}
T {eight equal 0.25 pF units, 2 pF; bottom plate on VOUT, where its parasitic is lost in the load capacitor} 40 -10 0 0 0.2 0.2 {}
