Insera model pass: on-resistance of each segment with the amplifier output at its floor, heavy range, VIN 3.4 V
.include $ROOT/benches/lib/fixture.spice

* Near dropout: VIN 3.4 V, VOUT 0.1 V below it, the amplifier output at 0.3 V.
.param vin_drop=3.4

vin vin 0 {vin_drop}
xbias vin 0 vin vin 0 isns itail isink ifol icmp vcasn vcasp insera_bias
xbuf vin 0 eaout pgate ifol vin vin insera_buf
xpass vin 0 pgate vout isns vin s0 s1 s2 s3 s4 0 insera_pass
veaout eaout 0 0.3
vout vout 0 {vin_drop - 0.1}

* LOADS OF THE BIAS
xpt itail itail vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnk isink isink 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SEGMENTS
* One at a time, 2 us each.
vs0 s0 0 pwl(0 {vin_drop} 2u {vin_drop} 2.01u 0)
vs1 s1 0 pwl(0 0 2u 0 2.01u {vin_drop} 4u {vin_drop} 4.01u 0)
vs2 s2 0 pwl(0 0 4u 0 4.01u {vin_drop} 6u {vin_drop} 6.01u 0)
vs3 s3 0 pwl(0 0 6u 0 6.01u {vin_drop} 8u {vin_drop} 8.01u 0)
vs4 s4 0 pwl(0 0 8u 0 8.01u {vin_drop})

.control
set num_threads=1
save i(vout)
tran 10n 10u
let i_pass = i(vout)
meas tran i_seg0 avg i_pass from=1.5u to=2u
meas tran i_seg1 avg i_pass from=3.5u to=4u
meas tran i_seg2 avg i_pass from=5.5u to=6u
meas tran i_seg3 avg i_pass from=7.5u to=8u
meas tran i_seg4 avg i_pass from=9.5u to=10u
let r_seg0 = 0.1 / i_seg0
let r_seg1 = 0.1 / i_seg1
let r_seg2 = 0.1 / i_seg2
let r_seg3 = 0.1 / i_seg3
let r_seg4 = 0.1 / i_seg4
echo "r_seg0 = $&r_seg0"
echo "r_seg1 = $&r_seg1"
echo "r_seg2 = $&r_seg2"
echo "r_seg3 = $&r_seg3"
echo "r_seg4 = $&r_seg4"
.endc
.end
