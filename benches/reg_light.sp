Insera reg_light: output in the light range at 10 uA, 100 uA and 1 mA
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xctl vdd18 0 en boost range gate s0 s1 s2 s3 s4 pre controls heavy=0
xdut vin 0 vout vref vdd18 en boost range gate s0 s1 s2 s3 s4 pre pgcmp sup_ok_dut insera_core
cpg pgcmp 0 10f

* LOAD
* 10 us a load. At ss_cold and ff_hot the output is within 0.5 mV of its 20 us value 8 us after
* each step.
cl vout 0 2n
il vout 0 pwl(0 10u 10u 10u 10.1u 100u 20u 100u 20.1u 1m)

.control
set num_threads=1
save v(vout)
tran 100n 30u
meas tran v_10u avg v(vout) from=8u to=10u
meas tran v_100u avg v(vout) from=18u to=20u
meas tran v_1m avg v(vout) from=28u to=30u
echo "vout = $&v_10u"
echo "vout = $&v_100u"
echo "vout = $&v_1m"
echo "vout_mid = $&v_100u"
.endc
.end
