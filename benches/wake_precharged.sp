Insera wake_precharged: wake-up in the heavy range at 1 mA from an output pre-charged to {vpre}
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

.param vpre=2.5

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xclk clk 0 clock
* EN rises 4 ns after a clock edge, which it just misses, so the wake-up waits for the next one.
ven en_src 0 pwl(0 0 0.130u 0 0.132u {vdd18})
ren en_src en 1k
vrange range_src 0 {vdd18}
rrange range_src range 1k
xdut vin 0 vout vref vdd18 en range clk pg insera_ldo
cpg pg 0 10f

* LOAD
* The driver's 1 mA starts with EN, so the output holds its charge until then.
cl vout 0 2n
vload set 0 pwl(0 0 0.130u 0 0.132u 1)
xload vout 0 set load_sink
.ic v(vout)={vpre}

.control
set num_threads=1
save v(vout) v(en)
tran 5n 8u
meas tran t_en when v(en)=0.9 rise=1
meas tran v_final avg v(vout) from=7u to=8u
let outside = abs(v(vout) - v_final) gt 0.02 * v_final
meas tran t_settled when outside=0.5 fall=last
meas tran v_peak max v(vout) from=0.13u to=8u
let t_wake_precharged = (t_settled - t_en) * 1e6
echo "t_wake_precharged = $&t_wake_precharged"
echo "vout_peak_precharged = $&v_peak"
.endc
.end
