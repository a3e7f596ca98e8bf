Insera iq: ground current, light range with no load and heavy range at 0.5 mA
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

vdd18 vdd18 0 {vdd18}
xref vref 0 reference

* LIGHT, NO LOAD
vin_light vin_light 0 {vdd}
xctl_light vdd18 0 en_l boost_l range_l gate_l s0_l s1_l s2_l s3_l s4_l pre_l controls heavy=0
xlight vin_light 0 vout_l vref vdd18 en_l boost_l range_l gate_l s0_l s1_l s2_l s3_l s4_l pre_l pgcmp_l
+ sup_ok_light insera_core
cpg_l pgcmp_l 0 10f
cl_l vout_l 0 2n
* The light loop at no load takes far longer than the run to walk down from an output left high by
* the operating point, and the divider then draws from the 2 nF instead of VIN, so the output starts
* at its settled level.
.ic v(vout_l)=3.298

* HEAVY, 0.5 MA
vin_heavy vin_heavy 0 {vdd}
xctl_heavy vdd18 0 en_h boost_h range_h gate_h s0_h s1_h s2_h s3_h s4_h pre_h controls heavy=1
xheavy vin_heavy 0 vout_h vref vdd18 en_h boost_h range_h gate_h s0_h s1_h s2_h s3_h s4_h pre_h pgcmp_h
+ sup_ok_heavy insera_core
cpg_h pgcmp_h 0 10f
cl_h vout_h 0 2n
il_h vout_h 0 0.5m

.control
set num_threads=1
save i(vin_light) i(vin_heavy) v(vout_l) v(vout_h)
tran 20n 40u
meas tran i_light avg i(vin_light) from=35u to=40u
meas tran i_heavy avg i(vin_heavy) from=35u to=40u
let ignd_light = -i_light * 1e6
let ignd_heavy = (-i_heavy - 0.5e-3) * 1e6
echo "ignd_light = $&ignd_light"
echo "ignd_heavy = $&ignd_heavy"
meas tran vout_iq_light avg v(vout_l) from=35u to=40u
echo "vout_iq_light = $&vout_iq_light"
.endc
.end
