Insera psrr: ripple rejection from VIN in the heavy range at 3 mA
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

vin vin 0 dc {vdd} ac 1
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xctl vdd18 0 en boost range gate s0 s1 s2 s3 s4 pre controls heavy=1
xdut vin 0 vout vref vdd18 en boost range gate s0 s1 s2 s3 s4 pre pgcmp sup_ok_dut insera_core
cpg pgcmp 0 10f
cl vout 0 2n
il vout 0 3m

.control
set num_threads=1
ac dec 20 10 100meg
let rejection = -db(v(vout))
meas ac psrr_100k find rejection at=100k
meas ac psrr_1k find rejection at=1k
wrdata psrr.txt rejection
.endc
.end
