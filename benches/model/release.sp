Insera model release: delay and slew of the amplifier output after the gate release

* The wake-up from EN at 1 mA and 2 nF with the controls as the sequencer sets them, each at VIN
* through 1 kOhm with 2 ns edges. The amplifier output is held at VIN until GATE_EN and then falls
* at its saturated boosted current, after a delay in which its folding node settles. Both are taken
* before the pass device conducts, so Cc carries no current yet.
.include $ROOT/spice/insera_reg.spice
.include $ROOT/benches/lib/fixture.spice

vin vin 0 {vdd}
xref vref 0 reference
xdut vin 0 vout vref pgate pgate pgt icmp en boost boost gate s0 s1 s2 s3 s4 gate pgh insera_reg
xcmp icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LOAD
* The wake-up bench's sink, which fades out below 0.2 V.
cl vout 0 2n
vload set 0 1
xload vout 0 set load_sink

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
save v(vin) v(gate) v(xdut.eaout)
tran 1n 3u
meas tran vin_level find v(vin) at=1u
let gate_half = vin_level / 2
let level_hi = vin_level - 0.5
let level_lo = vin_level - 1.5
meas tran t_release when v(gate)=gate_half rise=1
meas tran t_hi when v(xdut.eaout)=level_hi fall=1
meas tran t_lo when v(xdut.eaout)=level_lo fall=1
let sr_release = 1.0 / (t_lo - t_hi)
let t_hold = t_hi - 0.5 / sr_release - t_release
echo "sr_release = $&sr_release"
echo "t_hold = $&t_hold"
.endc
.end
