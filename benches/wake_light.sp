Insera wake_light: wake-up in the light range, at 10 uA unless iload is set
.param iload=10u
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xclk clk 0 clock
* EN rises 4 ns after a clock edge, which it just misses, so the wake-up waits for the next one.
ven en_src 0 pwl(0 0 1.005u 0 1.007u {vdd18})
ren en_src en 1k
rrange range 0 1k
xdut vin 0 vout vref vdd18 en range clk pg insera_ldo
cpg pg 0 10f

* LOAD
cl vout 0 2n
vload set 0 {iload * 1e3}
xload vout 0 set load_sink
.ic v(vout)=0

.control
set num_threads=1
save v(vout) v(en)
tran 5n 20u
meas tran t_en when v(en)=0.9 rise=1
meas tran v_final avg v(vout) from=18u to=20u
let outside = abs(v(vout) - v_final) gt 0.02 * v_final
meas tran t_settled when outside=0.5 fall=last
let t_wake_light = (t_settled - t_en) * 1e6
echo "t_wake_light = $&t_wake_light"
.endc
.end
