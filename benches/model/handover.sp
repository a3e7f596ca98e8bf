Insera model handover: output steps through a hand-over to light and back at 1 mA, controls as the sequencer sets them
.include $ROOT/spice/insera_reg.spice
.include $ROOT/benches/lib/fixture.spice

.param tick=125n step=4 t_light=6u t_heavy=12u

vin vin 0 {vdd}
xref vref 0 reference
xdut vin 0 vout vref pgate pgate pgt icmp en 0 range en en s1 s2 s3 s4 0 insera_reg
xcmp icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ren vin en 1k

* CONTROLS
* From On with a step of four ticks, each at VIN through 1 kOhm with 2 ns edges. Segments four to one
* leave a step apart and range_hi falls on the next tick. Back to heavy, range_hi rises and segments
* one to four join a step apart from the second tick on.
vs4 s4_src 0 pwl(0 {vdd} {t_light} {vdd} {t_light + 2n} 0 {t_heavy + (2 + 3 * step) * tick} 0 {t_heavy + (2 + 3 * step) * tick + 2n} {vdd})
vs3 s3_src 0 pwl(0 {vdd} {t_light + step * tick} {vdd} {t_light + step * tick + 2n} 0 {t_heavy + (2 + 2 * step) * tick} 0 {t_heavy + (2 + 2 * step) * tick + 2n} {vdd})
vs2 s2_src 0 pwl(0 {vdd} {t_light + 2 * step * tick} {vdd} {t_light + 2 * step * tick + 2n} 0 {t_heavy + (2 + step) * tick} 0 {t_heavy + (2 + step) * tick + 2n} {vdd})
vs1 s1_src 0 pwl(0 {vdd} {t_light + 3 * step * tick} {vdd} {t_light + 3 * step * tick + 2n} 0 {t_heavy + 2 * tick} 0 {t_heavy + 2 * tick + 2n} {vdd})
vrange range_src 0 pwl(0 {vdd} {t_light + (3 * step + 1) * tick} {vdd} {t_light + (3 * step + 1) * tick + 2n} 0 {t_heavy} 0 {t_heavy + 2n} {vdd})
rs4 s4_src s4 1k
rs3 s3_src s3 1k
rs2 s2_src s2 1k
rs1 s1_src s1 1k
rrange range_src range 1k

* LOAD
cl vout 0 2n
il vout 0 1m
.ic v(vout)=3.3

.control
set num_threads=1
save v(vout)
tran 5n 18u
meas tran v_heavy avg v(vout) from=5.5u to=6u
meas tran min_light min v(vout) from=6u to=12u
meas tran v_light avg v(vout) from=11.5u to=12u
meas tran max_heavy max v(vout) from=12u to=18u
let handover_drop = v_heavy - min_light
let handover_rise = max_heavy - v_light
echo "handover_drop = $&handover_drop"
echo "handover_rise = $&handover_rise"
.endc
.end
