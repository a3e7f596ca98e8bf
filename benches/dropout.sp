Insera dropout: input ramped slowly down at 10 mA until the output falls 1 % below its regulated value
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

* INPUT RAMP, 400 US DOWN TO 3 V
vsrc src 0 pwl(0 {vdd} 20u {vdd} 420u 3.0)
rsrc src vin 0.5
cboot vin 0 100n
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xctl vdd18 0 en boost range gate s0 s1 s2 s3 s4 pre controls heavy=1
xdut vin 0 vout vref vdd18 en boost range gate s0 s1 s2 s3 s4 pre pgcmp sup_ok_dut insera_core
cpg pgcmp 0 10f

* LOAD
cl vout 0 2n
il vout 0 10m

.control
set num_threads=1
save v(vout) v(vin)
tran 100n 420u
meas tran v_reg avg v(vout) from=15u to=20u
let v_limit = 0.99 * v_reg
meas tran t_drop when v(vout)=v_limit fall=1
meas tran v_in_drop find v(vin) at=t_drop
let dropout = (v_in_drop - v_limit) * 1e3
echo "dropout = $&dropout"
wrdata wave.txt v(vin) v(vout)
.endc
.end
