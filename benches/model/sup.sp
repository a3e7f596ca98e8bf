Insera model sup: VIN lockout thresholds and the supervisor's delay from its enable
.include $ROOT/benches/lib/fixture.spice

* Each case has its own supervisor and the down-shifter that carries SUP_OK to the sequencer.
v18 vdd18 0 {vdd18}
xref vref 0 reference

* DELAY
* BIAS_EN at VIN through 1 kOhm from 1 us, VIN at its corner value.
vin vin 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_src en 1k
xsup_d vin 0 vref vdd18 en ok_d hold_d insera_sup
xok_d vin vdd18 0 ok_d ok18_d insera_lsdn
cok_d ok18_d 0 10f

* LOCKOUT
* VIN from 3.0 to 3.8 V and back at 1 V per 40 us, BIAS_EN at VIN through 1 kOhm.
vin_v vin_v 0 pwl(0 3.0 4u 3.0 36u 3.8 40u 3.8 72u 3.0)
ren_v vin_v en_v 1k
xsup_v vin_v 0 vref vdd18 en_v ok_v hold_v insera_sup
xok_v vin_v vdd18 0 ok_v ok18_v insera_lsdn
cok_v ok18_v 0 10f

.control
set num_threads=1
save v(ok18_d) v(ok18_v) v(vin_v) v(vdd18)
tran 10n 72u
meas tran v18_level find v(vdd18) at=1u
let half = v18_level / 2
meas tran t_ok when v(ok18_d)=half rise=1
meas tran t_rise when v(ok18_v)=half rise=1
meas tran t_fall when v(ok18_v)=half fall=1 from=40u
meas tran v_lock_rise find v(vin_v) at=t_rise
meas tran v_lock_fall find v(vin_v) at=t_fall
let t_sup = t_ok - 1.001u
echo "t_sup = $&t_sup"
echo "v_lock_rise = $&v_lock_rise"
echo "v_lock_fall = $&v_lock_fall"
.endc
.end
