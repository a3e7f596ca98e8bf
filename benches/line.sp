Insera line: input step from 4 to 5.5 V in 10 us and back, light range at 100 uA and heavy range at 3 mA
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

vstep src 0 pwl(0 4 30u 4 40u 5.5 70u 5.5 80u 4)
rsrc src vin 0.5
vdd18 vdd18 0 {vdd18}
xref vref 0 reference

* LIGHT
xctl_light vdd18 0 en_l boost_l range_l gate_l s0_l s1_l s2_l s3_l s4_l pre_l controls heavy=0
xlight vin 0 vout_l vref vdd18 en_l boost_l range_l gate_l s0_l s1_l s2_l s3_l s4_l pre_l pgcmp_l sup_ok_light insera_core
cpg_l pgcmp_l 0 10f
cl_l vout_l 0 2n
il_l vout_l 0 100u

* HEAVY
xctl_heavy vdd18 0 en_h boost_h range_h gate_h s0_h s1_h s2_h s3_h s4_h pre_h controls heavy=1
xheavy vin 0 vout_h vref vdd18 en_h boost_h range_h gate_h s0_h s1_h s2_h s3_h s4_h pre_h pgcmp_h sup_ok_heavy insera_core
cpg_h pgcmp_h 0 10f
cl_h vout_h 0 2n
il_h vout_h 0 3m

.control
set num_threads=1
save v(vin) v(vout_l) v(vout_h)
tran 20n 110u
meas tran v_light avg v(vout_l) from=25u to=30u
meas tran v_heavy avg v(vout_h) from=25u to=30u
meas tran light_max max v(vout_l) from=30u to=110u
meas tran light_min min v(vout_l) from=30u to=110u
meas tran heavy_max max v(vout_h) from=30u to=110u
meas tran heavy_min min v(vout_h) from=30u to=110u
let rise_light = light_max - v_light
let fall_light = v_light - light_min
let rise_heavy = heavy_max - v_heavy
let fall_heavy = v_heavy - heavy_min
let excursion_light = ((rise_light gt fall_light) * rise_light + (rise_light le fall_light) * fall_light) * 1e3
let excursion_heavy = ((rise_heavy gt fall_heavy) * rise_heavy + (rise_heavy le fall_heavy) * fall_heavy) * 1e3
echo "excursion = $&excursion_light"
echo "excursion = $&excursion_heavy"
wrdata wave.txt v(vin) v(vout_l) v(vout_h)
.endc
.end
