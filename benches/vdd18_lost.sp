Insera vdd18_lost: VDD18 fails with EN high and the regulator running, light load
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

* VDD18 falls to 0 V in 1 us from 4 us. The controls stay high from their own source, the worst
* case: the up-shifters' 1.8 V inverters lose their supply with them.
vin vin 0 {vdd}
vdd18 vdd18 0 pwl(0 {vdd18} 4u {vdd18} 5u 0)
vctl vctl 0 {vdd18}
xref vref 0 reference
xctl vctl 0 en boost range gate s0 s1 s2 s3 s4 pre controls heavy=1
xdut vin 0 vout vref vdd18 en boost range gate s0 s1 s2 s3 s4 pre pgcmp sup_ok insera_core
cpg pgcmp 0 10f
cl vout 0 2n
vload set 0 0.01
xload vout 0 set load_sink

.control
set num_threads=1
save v(vout) i(vin)
tran 20n 60u
meas tran i_lost avg i(vin) from=50u to=55u
meas tran v_lost max v(vout) from=54u to=55u
meas tran v_running avg v(vout) from=3u to=4u
let vdd18_lost_current = -i_lost * 1e6
let vdd18_lost_output = v_lost * 1e3
echo "vdd18_lost_current = $&vdd18_lost_current"
echo "vdd18_lost_output = $&vdd18_lost_output"
.endc
.end
