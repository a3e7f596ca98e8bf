Insera buf_drop: follower drop and DRV settling of insera_buf between the bias cell and the pass device
.include $ROOT/benches/lib/fixture.spice

* NEIGHBOUR CELLS
* xschem comments out the .subckt line of a top cell, so each netlist is wrapped here.
.subckt insera_bias VIN VSS BIAS_EN RANGE_HI BOOST ISNS ITAIL ISINK IFOL ICMP VCASN VCASP
.include $ROOT/build/xschem/insera_bias.spice
.ends insera_bias

.subckt insera_pass VIN VSS PGATE VOUT ISNS GATE_EN SEG0 SEG1 SEG2 SEG3 SEG4 PRELOAD
.include $ROOT/build/xschem/insera_pass.spice
.ends insera_pass

.param vstep=0.1 drive={vdd - 2.3}

xvin vin 0 bootstrap

* CONTROLS, VIN DOMAIN, HEAVY RANGE
ren vin en 1k
rrange vin range 1k
rgate vin gate 1k
rboost boost 0 1k
rpre pre 0 1k

* BIAS
* ISNS takes 4 uA, the sense fingers' share of a 1 mA load. ITAIL, ISINK and ICMP end in
* diodes sized as the mirrors that take them in the amplifier and the comparator.
xbias vin 0 en range boost isns itail isink ifol icmp vcasn vcasp insera_bias
rsns vin isns {(vdd - 0.7) / 4u}
xtail itail itail vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink isink isink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xcmp icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER
* OUT steps 100 mV down at 1 us and back up at 3 us, with 10 ns edges, through 10 kOhm.
vdrive src 0 pulse({drive} {drive - vstep} 1u 10n 10n 2u 10u)
rdrive src out 10k
xdut vin 0 out drv ifol gate range insera_buf

* PASS DEVICE
* The sense fingers return to VOUT, since rsns stands in for them at the bias.
xpass vin 0 drv vout vout gate gate gate gate gate gate pre insera_pass
cl vout 0 2n
il vout 0 1m

.control
set num_threads=1

* OUT LEVEL
* DRV is set 1.4 V below VIN, where the regulator holds the pass gate at 10 mA at ss_cold. With
* 1 mA the pass device is then in triode at every corner and VOUT stays put, as the loop would
* keep it. Nearer its saturation edge VOUT drifts after each step, and the pass device's Miller
* capacitance drags DRV along by more than the 1 % band.
op
let level = v(out) + v(vin) - 1.4 - v(drv)
alterparam drive = $&level
reset

save v(out) v(drv)
tran 0.5n 5u
meas tran out_dc avg v(out) from=0.8u to=1u
meas tran drv_dc avg v(drv) from=0.8u to=1u
meas tran drv_low avg v(drv) from=2.8u to=3u
meas tran drv_high avg v(drv) from=4.8u to=5u
let buf_drop_v = drv_dc - out_dc

* 1 % SETTLING
* Last time that DRV lies outside 1 % of its own step, from the start of each edge.
let band = 0.01 * abs(drv_dc - drv_low)
let fall_error = abs(v(drv) - drv_low) - band
let rise_error = abs(v(drv) - drv_high) - band
meas tran fall_end when fall_error=0 fall=last from=1u to=3u
meas tran rise_end when rise_error=0 fall=last from=3u to=5u
let buf_settle_ns = max(fall_end - 1u, rise_end - 3u) * 1e9

echo "buf_drop_v = $&buf_drop_v"
echo "buf_settle_ns = $&buf_settle_ns"
.endc
.end
