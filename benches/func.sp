Insera func: whole circuit with the sequencer, wake-up, driver pulses, hand-over both ways and shutdown
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xclk clk 0 clock

* PINS
* EN high at 1 us and low at 25 us. RANGE low at 8.5 us and high at 15.5 us.
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd18} 25u {vdd18} 25.002u 0)
ren en_src en 1k
vrange range_src 0 pwl(0 {vdd18} 8.5u {vdd18} 8.502u 0 15.5u 0 15.502u {vdd18})
rrange range_src range 1k
xdut vin 0 vout vref vdd18 en range clk pg insera_ldo
cpg pg 0 10f

* LOAD
* 1 mA in the heavy range, 0.5 mA in the light range, and 10 mA from 20 ticks after RANGE rises.
* The driver switches from 5 us until it is disabled just before EN falls at 25 us.
cl vout 0 2n
vload set 0 pwl(0 1 8.5u 1 8.6u 0.5 18u 0.5 18.1u 10)
xload vout 0 set load_sink
xdriver vout 0 driver_pulses t_start=5u count=10

.control
set num_threads=1
save v(vout) v(pg) v(en)
tran 20n 28u
meas tran v_heavy avg v(vout) from=6u to=8u
meas tran v_light avg v(vout) from=13u to=15u
meas tran v_full avg v(vout) from=22u to=24u
let err_heavy = abs(v_heavy - 3.3) / 3.3 * 100
let err_light = abs(v_light - 3.3) / 3.3 * 100
let err_full = abs(v_full - 3.3) / 3.3 * 100
echo "vout_err = $&err_heavy"
echo "vout_err = $&err_light"
echo "vout_err = $&err_full"
meas tran t_pg when v(pg)=0.9 rise=1
meas tran pg_min min v(pg) from=6u to=24.9u
let pg_dropped = pg_min lt 0.9
echo "pg_dropped = $&pg_dropped"

* SHUTDOWN
* EN falls at 25 us with 10 mA on the output. PG must be low 0.5 us later, and the output must be
* discharged by the load 2.9 us later, which it can only be with the pass device off.
meas tran pg_shdn max v(pg) from=25.5u to=28u
meas tran v_shdn max v(vout) from=27.9u to=28u
let pg_shdn_mv = 1000 * abs(pg_shdn)
let vout_shdn_mv = 1000 * abs(v_shdn)
echo "pg_shdn_mv = $&pg_shdn_mv"
echo "vout_shdn_func = $&vout_shdn_mv"
.endc
.end
