Insera model pgcomp: power-good thresholds and delay with the divider, bias settled
.include $ROOT/benches/lib/fixture.spice

vin vin 0 {vdd}
xref vref 0 reference
xbias vin 0 vin vin 0 isns itail isink ifol icmp vcasn vcasp insera_bias
xdiv vout fb pgt 0 vin insera_div
xcmp vin 0 vref pgt icmp y insera_pgcomp

* LOADS OF THE BIAS
xpt itail itail vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpf ifol ifol vin vin sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16
xnk isink isink 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xps isns isns vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUTPUT
* The wake-up ramp of 5 V/us to 3.3 V at 2 us, then ramps of 10 mV/us down to 3.0 V and back.
vout vout_src 0 pwl(0 0 2u 0 2.66u 3.3 10u 3.3 40u 3.0 45u 3.0 75u 3.3)
rout vout_src vout 10

.control
set num_threads=1
save v(vout) v(y) v(vin)
tran 5n 75u
meas tran vin_level find v(vin) at=1u
let y_mid = vin_level / 2
meas tran t_fall when v(y)=y_mid fall=1 from=10u
meas tran t_rise when v(y)=y_mid rise=1 from=45u
meas tran v_fall find v(vout) at=t_fall
meas tran v_rise find v(vout) at=t_rise
meas tran t_cross when v(vout)=v_rise rise=1 from=2u
meas tran t_first when v(y)=y_mid rise=1 from=2u
let t_cmp = t_first - t_cross
echo "v_pg_fall = $&v_fall"
echo "v_pg_rise = $&v_rise"
echo "t_cmp = $&t_cmp"
.endc
.end
