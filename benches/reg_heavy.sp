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

* START
* The run starts from the running regulator that the product reaches through its start-up. Left
* to itself the DC solve finds other solutions too: the supervisor's bias core at zero current
* with its one-shot start-up spent (a mismatch sample at ff_hot), or in the light range an output
* 0.1 V high with the pass gate at VIN, which the loop at 10 uA takes longer than the first
* window to pull back. The core's bias node is held at a running level for the operating point
* only, and the solve starts from the output at its set value. Where gmin and source stepping
* still fail, ngspice's transient fallback drops that start (some mismatch samples, pending).
.ic v(xdut.xsup.vbn)=0.78
.nodeset v(vout)=3.298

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
