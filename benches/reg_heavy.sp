Insera reg_heavy: output in the heavy range at 0.5, 3 and 10 mA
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
* 10 us a load. At ss_cold and ff_hot the output is within 0.5 mV of its 20 us value 8 us after
* each step.
cl vout 0 2n
il vout 0 pwl(0 0.5m 10u 0.5m 10.1u 3m 20u 3m 20.1u 10m)

.control
set num_threads=1
save v(vout)
tran 100n 30u
meas tran v_0m5 avg v(vout) from=8u to=10u
meas tran v_3m avg v(vout) from=18u to=20u
meas tran v_10m avg v(vout) from=28u to=30u
echo "vout = $&v_0m5"
echo "vout = $&v_3m"
echo "vout = $&v_10m"
echo "vout_mid = $&v_3m"
.endc
.end
