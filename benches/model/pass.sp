Insera model pass: on-resistance in dropout, heavy range at 10 mA and light range at 1 mA
.include $ROOT/spice/insera_reg.spice
.include $ROOT/benches/lib/fixture.spice

* VIN 3.3 V sits below the regulated output, so the amplifier and the follower hold the pass gate
* at their own limit, as at the dropout bench's figure. Each range carries the top of its load
* span with its own segments and bias, since the follower's current, and so the gate's floor,
* follows the load.
.param vin_drop=3.3

vin vin 0 {vin_drop}
xref vref 0 reference

* HEAVY: every segment, 10 mA
xheavy vin 0 vout_h vref pgate_h pgate_h pgt_h icmp_h vin 0 vin vin vin vin vin vin vin 0 pgh_h insera_reg
xcmp_h icmp_h icmp_h vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cl_h vout_h 0 2n
il_h vout_h 0 10m

* LIGHT: seg0, 1 mA
xlight vin 0 vout_l vref pgate_l pgate_l pgt_l icmp_l vin 0 0 vin vin 0 0 0 0 0 pgh_l insera_reg
xcmp_l icmp_l icmp_l vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cl_l vout_l 0 2n
il_l vout_l 0 1m

.ic v(vout_h)=3.2 v(vout_l)=3.2

.control
set num_threads=1
save v(vin) v(vout_h) v(vout_l) v(pgate_h)
tran 10n 10u
meas tran v_heavy avg v(vout_h) from=9u to=10u
meas tran v_light avg v(vout_l) from=9u to=10u
meas tran v_in avg v(vin) from=9u to=10u
meas tran v_gate_min avg v(pgate_h) from=9u to=10u
let r_heavy = (v_in - v_heavy) / 10m
let r_light = (v_in - v_light) / 1m
echo "r_heavy = $&r_heavy"
echo "r_light = $&r_light"
echo "v_gate_min = $&v_gate_min"
.endc
.end
