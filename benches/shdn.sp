Insera shdn: input current in shutdown with the output unloaded
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

vin vin 0 {vdd}
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xctl vdd18 0 en boost range gate s0 s1 s2 s3 s4 pre controls heavy=1 on=0
xdut vin 0 vout vref vdd18 en boost range gate s0 s1 s2 s3 s4 pre pgcmp sup_ok_dut insera_core
cpg pgcmp 0 10f
cl vout 0 2n

.control
set num_threads=1
save i(vin) v(vout)
* The pull-down and 2 nF settle with a time constant near 0.2 ms, so the run lasts six of them.
tran 200n 1.2m
meas tran i_in avg i(vin) from=1.0m to=1.2m
meas tran v_out_max max v(vout) from=0 to=1.2m
let ishdn = -i_in * 1e6
let vout_shdn = v_out_max * 1e3
echo "ishdn = $&ishdn"
echo "vout_shdn = $&vout_shdn"
.endc
.end
