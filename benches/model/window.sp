Insera model window: power-good window thresholds, comparator delay and output clamp with the divider, bias settled
.include $ROOT/benches/lib/fixture.spice

vin vin 0 {vdd}
xref vref 0 reference
xbias vin 0 vin vin 0 isns itail isink ifol icmp vcasn vcasp insera_bias
xdiv vout fb pgt pgh 0 vin insera_div
xcmp vin 0 vref pgt pgh icmp vout y vin insera_pgcomp

* LOADS OF THE BIAS
xpt itail itail vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpf ifol ifol vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnk isink isink 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=80 L=10 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xps isns isns 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* OUTPUT
* The wake-up ramp of 5 V/us to 3.3 V at 2 us, ramps of 10 mV/us down to 3.0 V and back, then up to
* 3.6 V and back for the upper threshold and the clamp, through 0.1 Ohm so the clamp cannot move it.
vout vout_src 0 pwl(0 0 2u 0 2.66u 3.3 10u 3.3 40u 3.0 45u 3.0 75u 3.3 80u 3.3 110u 3.6 115u 3.6 145u 3.3)
rout vout_src vout 0.1

.control
set num_threads=1
save v(vout) v(y) v(vin) v(vout_src)
tran 5n 145u
meas tran vin_level find v(vin) at=1u
let y_mid = vin_level / 2
meas tran t_fall when v(y)=y_mid fall=1 from=10u
meas tran t_rise when v(y)=y_mid rise=1 from=45u
meas tran t_high when v(y)=y_mid fall=1 from=80u
meas tran t_back when v(y)=y_mid rise=1 from=115u
meas tran v_fall find v(vout) at=t_fall
meas tran v_rise find v(vout) at=t_rise
meas tran v_high find v(vout) at=t_high
meas tran v_back find v(vout) at=t_back
meas tran t_cross when v(vout)=v_rise rise=1 from=2u
meas tran t_first when v(y)=y_mid rise=1 from=2u
* Clamp current, the divider's 3 uA aside: its full value at 3.6 V, and where it reaches half of it
let i_out = (v(vout_src) - v(vout)) / 0.1
meas tran i_full avg i_out from=111u to=114u
let i_half = i_full / 2
meas tran t_half when i_out=i_half rise=1 from=80u
meas tran v_half find v(vout) at=t_half
let t_cmp = t_first - t_cross
let v_clamp = 2 * (v_half - v_high)
echo "v_pg_fall = $&v_fall"
echo "v_pg_rise = $&v_rise"
echo "v_pg_high = $&v_high"
echo "v_pg_high_fall = $&v_back"
echo "t_cmp = $&t_cmp"
echo "i_clamp = $&i_full"
echo "v_clamp = $&v_clamp"
.endc
.end
