Insera model soft: time constant of the reference's soft start
.include $ROOT/benches/lib/fixture.spice

* VREF through 1 kOhm, GATE_EN at VIN through 1 kOhm from 1 us.
vin vin 0 {vdd}
xref vref 0 reference
vgate gate_src 0 pwl(0 0 1u 0 1.002u {vdd})
rgate gate_src gate 1k
xss vin 0 vref gate ref insera_ss

.control
set num_threads=1
save v(ref) v(vref)
tran 2n 4u
meas tran ref_final find v(vref) at=4u
let ref_63 = 0.632 * ref_final
meas tran t_63 when v(ref)=ref_63 rise=1
let t_soft = t_63 - 1.001u
echo "t_soft = $&t_soft"
.endc
.end
