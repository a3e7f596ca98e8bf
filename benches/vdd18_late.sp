Insera vdd18_late: input ramped up with VDD18 missing, then VDD18 late, with EN low
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

* VIN UP IN 10 US, VDD18 AT 1.2 MS
* Each state lasts six time constants of the output pull-down with 2 nF.
vin vin 0 pwl(0 0 10u {vdd})
vdd18 vdd18 0 pwl(0 0 1.2m 0 1.21m {vdd18})
xref vref 0 reference
xctl vdd18 0 en boost range gate s0 s1 s2 s3 s4 pre controls heavy=1 on=0
xdut vin 0 vout vref vdd18 en boost range gate s0 s1 s2 s3 s4 pre pgcmp sup_ok_dut insera_core
cpg pgcmp 0 10f
cl vout 0 2n

.control
set num_threads=1
save i(vin) v(vout)
tran 200n 2.4m
meas tran i_missing avg i(vin) from=1.0m to=1.2m
meas tran i_late avg i(vin) from=2.2m to=2.4m
meas tran v_max max v(vout) from=0 to=2.4m
let ivin_vdd18_missing = -i_missing * 1e6
let ivin_vdd18_late = -i_late * 1e6
let vout_vdd18_missing = v_max * 1e3
echo "ivin_vdd18_missing = $&ivin_vdd18_missing"
echo "ivin_vdd18_late = $&ivin_vdd18_late"
echo "vout_vdd18_missing = $&vout_vdd18_missing"
.endc
.end
