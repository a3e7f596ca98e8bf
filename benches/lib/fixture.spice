* Bench fixtures shared by the regulator benches.

* BOOTSTRAP SUPPLY
* 100 nF bootstrap capacitor charged from {vdd} through its source resistance.
.subckt bootstrap VIN VSS
vsrc src VSS {vdd}
rsrc src VIN 0.5
cboot VIN esr 100n
resr esr VSS 0.02
.ends bootstrap

* REFERENCE
.subckt reference VREF VSS
vref src VSS 1.2
rref src VREF 1k
.ends reference

* STATIC CONTROLS
* Every control through 1 kOhm from VDD18 or VSS. heavy=1 selects the heavy range with every
* segment, on=0 shuts the regulator down.
.subckt controls VDD18 VSS BIAS_EN BOOST RANGE_HI GATE_EN SEG0 SEG1 SEG2 SEG3 SEG4 PRELOAD heavy=1 on=1
ren_hi VDD18 BIAS_EN {1k + (1 - on) * 1e12}
ren_lo BIAS_EN VSS {1k + on * 1e12}
rgate_hi VDD18 GATE_EN {1k + (1 - on) * 1e12}
rgate_lo GATE_EN VSS {1k + on * 1e12}
rseg0_hi VDD18 SEG0 {1k + (1 - on) * 1e12}
rseg0_lo SEG0 VSS {1k + on * 1e12}
rboost BOOST VSS 1k
rpre PRELOAD VSS 1k
rrange_hi VDD18 RANGE_HI {1k + (1 - heavy * on) * 1e12}
rrange_lo RANGE_HI VSS {1k + heavy * on * 1e12}
rseg1_hi VDD18 SEG1 {1k + (1 - heavy * on) * 1e12}
rseg1_lo SEG1 VSS {1k + heavy * on * 1e12}
rseg2_hi VDD18 SEG2 {1k + (1 - heavy * on) * 1e12}
rseg2_lo SEG2 VSS {1k + heavy * on * 1e12}
rseg3_hi VDD18 SEG3 {1k + (1 - heavy * on) * 1e12}
rseg3_lo SEG3 VSS {1k + heavy * on * 1e12}
rseg4_hi VDD18 SEG4 {1k + (1 - heavy * on) * 1e12}
rseg4_lo SEG4 VSS {1k + heavy * on * 1e12}
.ends controls

* CONTROL PINS
* Clock and pins from 1.8 V sources through 1 kOhm with 2 ns edges.
.subckt clock CLK VSS
vclk src VSS pulse(0 {vdd18} 0 2n 2n 60.5n 125n)
rclk src CLK 1k
.ends clock

* GATE-DRIVER LOAD
* 0.3 nC triangles 20 ns wide at 500 kHz, count of them from t_start on.
.subckt driver_pulses VOUT VSS t_start=5u count=1e6
ipulse VOUT VSS pulse(0 30m {t_start} 10n 10n 1p 2u {count})
.ends driver_pulses

* LOAD SINK
* The driver's supply current, set by V(SET) in volts per mA. It fades out below 0.2 V like a real
* sink, so an unpowered output is not pulled below VSS.
.subckt load_sink VOUT VSS SET
bsink VOUT VSS I = 1m * V(SET, VSS) * min(1, max(0, V(VOUT, VSS) / 0.2))
.ends load_sink
