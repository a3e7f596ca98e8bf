Insera model light: loop time constant and load regulation, light configuration
.include $ROOT/spice/insera_reg.spice
.include $ROOT/benches/lib/fixture.spice

vin vin 0 {vdd}
xdut vin 0 vout vref pgate pgate pgt icmp en 0 0 en en 0 0 0 0 0 pgh insera_reg
xcmp icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ren vin en 1k

* REFERENCE
* A 10 mV step at 100 uA for the time constant.
vref vref_src 0 pwl(0 1.19 8u 1.19 8.01u 1.2)
rref vref_src vref 1k

* LOAD
* 100 uA, then 10 uA and 1 mA for the load regulation.
cl vout 0 2n
il vout 0 pwl(0 100u 14u 100u 14.1u 10u 24u 10u 24.1u 1m)
.ic v(vout)=3.27

.control
set num_threads=1
save v(vout)
tran 5n 30u
meas tran v_low avg v(vout) from=7.5u to=8u
meas tran v_high avg v(vout) from=13.5u to=14u
let v_10 = v_low + 0.1 * (v_high - v_low)
let v_90 = v_low + 0.9 * (v_high - v_low)
meas tran t_10 when v(vout)=v_10 rise=1 from=8u
meas tran t_90 when v(vout)=v_90 rise=1 from=8u
meas tran v_10u avg v(vout) from=23.5u to=24u
meas tran v_1m avg v(vout) from=29.5u to=30u
let tau_light = (t_90 - t_10) / ln(9)
let rload_light = (v_10u - v_1m) / 0.99m
let vreg_light = v_10u + 10u * rload_light
echo "tau_light = $&tau_light"
echo "rload_light = $&rload_light"
echo "vreg_light = $&vreg_light"
.endc
.end
