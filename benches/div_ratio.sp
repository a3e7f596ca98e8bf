Insera div_ratio: FB ratio and the outputs at which PGT and PGH reach the reference

* OUTPUT
* VOUT is swept from 2.8 to 3.6 V through 5 Ohm.
vsrc drive 0 dc 3.3
rsrc drive vout 5

* SWITCH GATE
* BIAS_EN comes from the VIN-domain level shifter.
vin vin 0 {vdd}
ren vin bias_en 1k

* DIVIDER
xdiv vout fb pgt pgh 0 bias_en insera_div

* TAP LOADS
* FB drives one input device of the error amplifier, PGT and PGH the input units of the comparator.
* Their drains sit at VIN too, so only the gates load the taps.
xfb vin fb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpg vin pgt vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xph vin pgh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=12 l=3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

.control
set num_threads=1
save v(vout) v(fb) v(pgt) v(pgh)
dc vsrc 2.8 3.6 1m
meas dc vout_trip find v(vout) when v(pgt)=1.2
meas dc vout_upper find v(vout) when v(pgh)=1.2
meas dc fb_nom find v(fb) at=3.3
meas dc vout_nom find v(vout) at=3.3
let fb_ratio_err = 100 * (fb_nom / vout_nom * 11 / 4 - 1)
let pg_trip_pct = 100 * vout_trip / 3.3
let pgh_trip_pct = 100 * vout_upper / 3.3
echo "fb_ratio_err = $&fb_ratio_err"
echo "pg_trip_pct = $&pg_trip_pct"
echo "pgh_trip_pct = $&pgh_trip_pct"
.endc
.end
