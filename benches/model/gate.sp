Insera model gate: release of the pass gate, controls as the sequencer sets them from EN, 1 mA and 2 nF
.include $ROOT/spice/insera_reg.spice
.include $ROOT/benches/lib/fixture.spice

* sr_boost, the output slew of the slew run, is set by the model bench. The gate delay is taken to the
* start of a ramp at that rate through the output's 2 V point, so it holds the pass current's overshoot
* after the release as well.

vin vin 0 {vdd}
xref vref 0 reference
xdut vin 0 vout vref pgate pgate pgt icmp en boost boost gate s0 s1 s2 s3 s4 gate insera_reg
xcmp icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vslew slew 0 {sr_boost}

* LOAD
* The wake-up bench's sink, which fades out below 0.2 V.
cl vout 0 2n
vload set 0 1
xload vout 0 set load_sink

* CONTROLS
* As the wake-up bench's EN, 4 ns after a clock edge, leaves them: the bias starts with EN at 1.006 us,
* boost and range_hi join on the third edge after it, and the gate is released with seg0 and the
* preload on the fifth. The other segments join one a tick. Each at VIN through 1 kOhm with 2 ns
* edges.
.param tick=125n t_en=1.005u t_edge={t_en + tick - 4n} t_gate={t_edge + 4 * tick}
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
vboost boost_src 0 pwl(0 0 {t_edge + 2 * tick} 0 {t_edge + 2 * tick + 2n} {vdd})
vgate gate_src 0 pwl(0 0 {t_gate} 0 {t_gate + 2n} {vdd})
vs1 s1_src 0 pwl(0 0 {t_gate + tick} 0 {t_gate + tick + 2n} {vdd})
vs2 s2_src 0 pwl(0 0 {t_gate + 2 * tick} 0 {t_gate + 2 * tick + 2n} {vdd})
vs3 s3_src 0 pwl(0 0 {t_gate + 3 * tick} 0 {t_gate + 3 * tick + 2n} {vdd})
vs4 s4_src 0 pwl(0 0 {t_gate + 4 * tick} 0 {t_gate + 4 * tick + 2n} {vdd})
ren en_src en 1k
rboost boost_src boost 1k
rgate gate_src gate 1k
rs0 gate_src s0 1k
rs1 s1_src s1 1k
rs2 s2_src s2 1k
rs3 s3_src s3 1k
rs4 s4_src s4 1k

.control
set num_threads=1
save v(vin) v(vout) v(slew) v(gate)
tran 5n 6u
meas tran sr find v(slew) at=1u
meas tran vin_level find v(vin) at=1u
let gate_half = vin_level / 2
meas tran t_release when v(gate)=gate_half rise=1
meas tran t_mid when v(vout)=2.0 rise=1 from=$&t_release
let t_gate = t_mid - 2.0 / sr - t_release
echo "t_gate = $&t_gate"
.endc
.end
