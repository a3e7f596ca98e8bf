Insera wake_cases: wake-up in the light range at 10 uA, and in the heavy range from a 2.5 V pre-charged output
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xclk clk 0 clock
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd18})
ren en_src en 1k
vrange range_src 0 {vdd18}
rrange_heavy range_src range_h 1k
rrange_light range_l 0 1k

* LIGHT, 10 UA
xlight vin 0 vout_l vref vdd18 en range_l clk pg_l insera_ldo
cpg_l pg_l 0 10f
cl_l vout_l 0 2n
il_l vout_l 0 10u

* HEAVY, 1 MA, PRE-CHARGED
xheavy vin 0 vout_h vref vdd18 en range_h clk pg_h insera_ldo
cpg_h pg_h 0 10f
cl_h vout_h 0 2n
il_h vout_h 0 1m
.ic v(vout_l)=0 v(vout_h)=2.5

.control
set num_threads=1
save v(vout_l) v(vout_h) v(en)
tran 5n 20u
meas tran t_en when v(en)=0.9 rise=1
meas tran v_final_light avg v(vout_l) from=18u to=20u
meas tran v_final_heavy avg v(vout_h) from=18u to=20u
let outside_light = abs(v(vout_l) - v_final_light) gt 0.02 * v_final_light
let outside_heavy = abs(v(vout_h) - v_final_heavy) gt 0.02 * v_final_heavy
meas tran t_light when outside_light=0.5 fall=last
meas tran t_heavy when outside_heavy=0.5 fall=last
meas tran v_peak max v(vout_h) from=1u to=20u
let t_wake_light = (t_light - t_en) * 1e6
let t_wake_precharged = (t_heavy - t_en) * 1e6
let vout_peak_precharged = v_peak
echo "t_wake_light = $&t_wake_light"
echo "t_wake_precharged = $&t_wake_precharged"
echo "vout_peak_precharged = $&vout_peak_precharged"
.endc
.end
