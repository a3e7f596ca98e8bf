Insera ea_offset: systematic input offset and DC gain of the error amplifier in its regulator setting
.include $ROOT/benches/lib/fixture.spice

* NEIGHBOURS
* xschem writes its top cell with the .subckt card commented out, so each neighbour is wrapped here.
.subckt insera_bias VIN VSS BIAS_EN RANGE_HI BOOST ISNS ITAIL ISINK IFOL ICMP VCASN VCASP
.include $ROOT/build/xschem/insera_bias.spice
.ends insera_bias

.subckt insera_buf VIN VSS OUT DRV IFOL GATE_EN RANGE_HI
.include $ROOT/build/xschem/insera_buf.spice
.ends insera_buf

.subckt insera_cc VOUT CX
.include $ROOT/build/xschem/insera_cc.spice
.ends insera_cc

* SUPPLY AND CONTROLS
* Bias on, light range, boost off, pass gate released.
vin vin 0 {vdd}
ren vin en 1k
rgate vin gate 1k
rrange range 0 1k
rboost boost 0 1k

* BIAS
* ISNS gets 0.4 uA at every supply, the first segment's sense finger's share of a 100 uA load by
* width. ICMP is loaded by a diode like the comparator's mirror.
rsns vin isns {({vdd} - 0.7) / 0.4u}
xbias vin 0 en range boost isns itail isink ifol icmp vcasn vcasp insera_bias
xmcmp icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AMPLIFIER WITH ITS LOADS
xref vref 0 reference
vfb fb_src 0 dc 1.2
rfb fb_src fb 10k
xdut vin 0 fb vref out cx itail isink vcasn vcasp insera_ea
xcc vout cx insera_cc
vhold hold 0 3.3
rhold hold vout 1k
cl vout 0 2n
xbuf vin 0 out drv ifol gate range insera_buf

* PASS GATE LEVEL
* At a 100 uA load the buffer holds DRV where the first segment conducts 100 uA, just past the
* pass device's threshold. A diode of the sense finger's size at its 0.4 uA gives that level at
* every corner, and the operating level of OUT is the one at which DRV meets it. That is about
* VIN - 1.7 V at tt, and it follows both the pass device and the follower over the corners.
xmrep pass_gate pass_gate vin vin sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
rrep pass_gate 0 {({vdd} - 1.1) / 0.4u}

* In the HSPICE mode of the sign-off runs ngspice solves every sweep point as a new operating
* point. A high iteration limit lets each one converge before gmin stepping starts.
.options itl1=1000

.control
set num_threads=1
save v(vin) v(fb) v(vref) v(out) v(drv) v(pass_gate)

* coarse sweep, then a fine one around the crossing
dc vfb 1.18 1.22 1m
let error = v(drv) - v(pass_gate)
meas dc fb_coarse find v(fb) when error=0
let low = fb_coarse - 1.2m
let high = fb_coarse + 1.2m
dc vfb $&low $&high 30u
let error = v(drv) - v(pass_gate)
let slope = deriv(v(out))
meas dc fb_cross find v(fb) when error=0
meas dc vref_cross find v(vref) when error=0
meas dc vin_cross find v(vin) when error=0
meas dc out_cross find v(out) when error=0
meas dc gain find slope when error=0
let ea_offset_mv = (fb_cross - vref_cross) * 1e3
let ea_gain_db = db(gain)
let out_below_vin = vin_cross - out_cross
echo "ea_offset_mv = $&ea_offset_mv"
echo "ea_gain_db = $&ea_gain_db"
echo "ea_out_below_vin = $&out_below_vin"
.endc
.end
