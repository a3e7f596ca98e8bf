Insera model bias: bias start-up from EN in the wake-up configuration (heavy range, boost)

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
ren en_src en 1k
rrange vin range 1k
rboost vin boost 1k
xbias vin 0 en range boost isns itail isink ifol icmp vcasn vcasp insera_bias

* LOADS
* Each output into a diode, the tail as the amplifier's own tail mirror.
xpt tail tail vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf ifol ifol vin vin sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16
xpc icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnk isink isink 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xps isns isns vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vtail itail tail 0

.options method=gear
.control
set num_threads=1
save i(vtail)
tran 5n 4u
let tail = -i(vtail)
meas tran tail_final avg tail from=3.5u to=4u
let tail_90 = 0.9 * tail_final
meas tran t_cross when tail=tail_90 cross=last
let t_bias = t_cross - 0.201u
echo "t_bias = $&t_bias"
echo "i_tail = $&tail_final"
.endc
.end
