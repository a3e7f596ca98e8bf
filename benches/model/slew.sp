Insera model slew: output slew, boosted and not, loop time constant and load regulation, heavy configuration
.include $ROOT/spice/insera_reg.spice
.include $ROOT/benches/lib/fixture.spice

vin vin 0 {vdd}
xdut vin 0 vout vref pgate pgate pgt icmp en boost range en en en en en en pre pgh insera_reg
xcmp icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CONTROLS
* Every segment on, boost on until 8 us, each at VIN through 1 kOhm.
ren vin en 1k
rrange vin range 1k
rpre pre 0 1k
vboost boost_src 0 pwl(0 {vdd} 8u {vdd} 8.002u 0)
rboost boost_src boost 1k

* REFERENCE
* Steps of 0.6 V for the slew, boosted at 4 us and not at 13 us, then 10 mV for the time constant at
* 1 mA and at 10 mA.
vref vref_src 0 pwl(0 0.6 4u 0.6 4.01u 1.2 8u 1.2 8.01u 0.6 13u 0.6 13.01u 1.2 18u 1.2 18.01u 1.19
+ 20u 1.19 20.01u 1.2 27u 1.2 27.01u 1.19 28.5u 1.19 28.51u 1.2)
rref vref_src vref 1k

* LOAD
* 1 mA as in the wake-up, then 0.5 and 10 mA for the load regulation and the time constant at 10 mA.
cl vout 0 2n
il vout 0 pwl(0 1m 22u 1m 22.1u 0.5m 25u 0.5m 25.1u 10m)

.control
set num_threads=1
save v(vout)
tran 5n 30u
meas tran t_boost_low when v(vout)=2.0 rise=1 from=4u
meas tran t_boost_high when v(vout)=2.8 rise=1 from=4u
meas tran t_normal_low when v(vout)=2.0 rise=1 from=13u
meas tran t_normal_high when v(vout)=2.8 rise=1 from=13u
meas tran v_low avg v(vout) from=19.5u to=20u
meas tran v_high avg v(vout) from=21.5u to=22u
let v_10 = v_low + 0.1 * (v_high - v_low)
let v_90 = v_low + 0.9 * (v_high - v_low)
meas tran t_10 when v(vout)=v_10 rise=1 from=20u
meas tran t_90 when v(vout)=v_90 rise=1 from=20u
meas tran v_0m5 avg v(vout) from=24.5u to=25u
meas tran v_10m avg v(vout) from=26.5u to=27u
meas tran v_low_10m avg v(vout) from=28u to=28.5u
meas tran v_high_10m avg v(vout) from=29.5u to=30u
let v_10_10m = v_low_10m + 0.1 * (v_high_10m - v_low_10m)
let v_90_10m = v_low_10m + 0.9 * (v_high_10m - v_low_10m)
meas tran t_10_10m when v(vout)=v_10_10m rise=1 from=28.5u
meas tran t_90_10m when v(vout)=v_90_10m rise=1 from=28.5u
let sr_boost = 0.8 / (t_boost_high - t_boost_low)
let sr_normal = 0.8 / (t_normal_high - t_normal_low)
let tau_heavy = (t_90 - t_10) / ln(9)
let tau_heavy_10m = (t_90_10m - t_10_10m) / ln(9)
let rload_heavy = (v_0m5 - v_10m) / 9.5m
let vreg_heavy = v_0m5 + 0.5m * rload_heavy
echo "sr_boost = $&sr_boost"
echo "sr_normal = $&sr_normal"
echo "tau_heavy = $&tau_heavy"
echo "tau_heavy_10m = $&tau_heavy_10m"
echo "rload_heavy = $&rload_heavy"
echo "vreg_heavy = $&vreg_heavy"
.endc
.end
