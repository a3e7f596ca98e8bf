Insera load_step: heavy-range load step from 0.5 to 10 mA and back with 100 ns edges
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xctl vdd18 0 en boost range gate s0 s1 s2 s3 s4 pre controls heavy=1
xdut vin 0 vout vref vdd18 en boost range gate s0 s1 s2 s3 s4 pre pgcmp sup_ok_dut insera_core
cpg pgcmp 0 10f

* LOAD
cl vout 0 2n
il vout 0 pwl(0 0.5m 20u 0.5m 20.1u 10m 35u 10m 35.1u 0.5m)

.control
set num_threads=1
save v(vout)
tran 2n 50u 0 10n
meas tran v_before avg v(vout) from=18u to=20u
meas tran v_low min v(vout) from=20u to=35u
meas tran v_heavy avg v(vout) from=33u to=35u
meas tran v_high max v(vout) from=35u to=50u
let undershoot = (v_before - v_low) * 1e3
let overshoot = (v_high - v_heavy) * 1e3
echo "undershoot = $&undershoot"
echo "overshoot = $&overshoot"
wrdata wave.txt v(vout)
.endc
.end
