Insera handover: output excursion through a hand-over to light and back to heavy, controls as the sequencer sets them
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/benches/lib/fixture.spice

.param iload=300u
.param tick=125n step=4 t_light=8u t_heavy=14u

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xdut vin 0 vout vref vdd18 en boost range gate s0 s1 s2 s3 s4 pre pgcmp sup_ok_dut insera_core
cpg pgcmp 0 10f

* CONTROLS
* As the sequencer drives them from On, with a step of four ticks. The hand-over to light drops seg4,
* seg3, seg2 and seg1 a step apart and lowers range_hi on the next tick. The hand-over to heavy raises
* range_hi and adds seg1 to seg4 a step apart from the second tick on. The preload stays off. Every pin
* through 1 kOhm with 2 ns edges.
ven en_src 0 {vdd18}
rgate en_src gate 1k
ren en_src en 1k
rs0 en_src s0 1k
rboost boost 0 1k
vs4 s4_src 0 pwl(0 {vdd18} {t_light} {vdd18} {t_light + 2n} 0 {t_heavy + (2 + 3 * step) * tick} 0 {t_heavy + (2 + 3 * step) * tick + 2n} {vdd18})
vs3 s3_src 0 pwl(0 {vdd18} {t_light + step * tick} {vdd18} {t_light + step * tick + 2n} 0 {t_heavy + (2 + 2 * step) * tick} 0 {t_heavy + (2 + 2 * step) * tick + 2n} {vdd18})
vs2 s2_src 0 pwl(0 {vdd18} {t_light + 2 * step * tick} {vdd18} {t_light + 2 * step * tick + 2n} 0 {t_heavy + (2 + step) * tick} 0 {t_heavy + (2 + step) * tick + 2n} {vdd18})
vs1 s1_src 0 pwl(0 {vdd18} {t_light + 3 * step * tick} {vdd18} {t_light + 3 * step * tick + 2n} 0 {t_heavy + 2 * tick} 0 {t_heavy + 2 * tick + 2n} {vdd18})
vrange range_src 0 pwl(0 {vdd18} {t_light + (3 * step + 1) * tick} {vdd18} {t_light + (3 * step + 1) * tick + 2n} 0 {t_heavy} 0 {t_heavy + 2n} {vdd18})
rs4 s4_src s4 1k
rs3 s3_src s3 1k
rs2 s2_src s2 1k
rs1 s1_src s1 1k
rrange range_src range 1k
rpre pre 0 1k

* LOAD
cl vout 0 2n
il vout 0 {iload}

.control
set num_threads=1
save v(vout)
tran 10n 20u
meas tran v_heavy avg v(vout) from=7.5u to=8u
meas tran max_light max v(vout) from=8u to=14u
meas tran min_light min v(vout) from=8u to=14u
meas tran v_light avg v(vout) from=13.5u to=14u
meas tran max_heavy max v(vout) from=14u to=20u
meas tran min_heavy min v(vout) from=14u to=20u
let excursion_light = 1000 * max(max_light - v_heavy, v_heavy - min_light)
let excursion_heavy = 1000 * max(max_heavy - v_light, v_light - min_heavy)
echo "excursion_to_light = $&excursion_light"
echo "excursion_to_heavy = $&excursion_heavy"
.endc
.end
