Insera model buf: amplifier output capacitance in each range, follower level shift and Cc

.param i_fol=16u
vin vin 0 {vdd}
ron vin on 1k

* C1, HEAVY AND LIGHT
* The heavy range's amplifier output moved by 1 uA over 1 V. In both copies the follower is biased at
* the heavy range's current (i_fol, from the currents run) and loaded by every pass segment with the
* output at 3.3 V.
.subckt buf_loaded VIN VSS OUT DRV RANGE_HI i_fol=16u
xbuf VIN VSS OUT DRV IFOL VIN RANGE_HI insera_buf
ifol IFOL VSS {i_fol}
vo vout VSS 3.3
xpass VIN VSS DRV vout isns VIN VIN VIN VIN VIN VIN VSS insera_pass
xmsd isns isns VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=160 L=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
.ends buf_loaded

xheavy vin 0 out_h drv_h on buf_loaded i_fol={i_fol}
iout_h out_h 0 pwl(0 0 10n 1u)
.ic v(out_h)={vdd - 0.5}

* In the light range the bottom plate of the heavy range's part of C1 floats from VIN, where the
* hand-over leaves it. A falling output takes the plate along, so only the rest of C1 counts. A rising
* one lifts the plate until the drain junction of its open switch conducts, and the whole C1 counts
* from there. The output falls and then rises at 0.1 uA, about the light amplifier's own current,
* which sets that junction's forward voltage.
vrange_l range_l_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rrange_l range_l_src range_l 1k
xlight vin 0 out_l drv_l range_l buf_loaded i_fol={i_fol}
iout_l out_l 0 pwl(0 0 1u 0 1.01u 0.1u 5u 0.1u 5.02u -0.1u)
.ic v(out_l)={vdd - 1.5}

* CC
* One plate at VSS, the other charged by 1 uA.
xcc 0 cx insera_cc
icc 0 cx pwl(0 0 10n 1u)
.ic v(cx)=0

.control
set num_threads=1
save v(vin) v(out_h) v(drv_h) v(out_l) v(xlight.xbuf.c1bot) v(cx)
tran 2n 15u
meas tran vin_level find v(vin) at=1n
let level_hi = vin_level - 1.0
let level_lo = vin_level - 2.0
meas tran t_hi_h when v(out_h)=level_hi fall=1
meas tran t_lo_h when v(out_h)=level_lo fall=1
let light_hi = vin_level - 1.55
let light_lo = vin_level - 2.0
meas tran t_hi_l when v(out_l)=light_hi fall=1
meas tran t_lo_l when v(out_l)=light_lo fall=1
meas tran plate_level find v(xlight.xbuf.c1bot) at=15u
meas tran shift_h find v(drv_h) at=t_hi_h
meas tran t_cc_lo when v(cx)=0.5 rise=1
meas tran t_cc_hi when v(cx)=1.5 rise=1
let c1_heavy = 1u * (t_lo_h - t_hi_h) / 1.0
let c1_light = 0.1u * (t_lo_l - t_hi_l) / 0.45
let v_plate = plate_level - vin_level
let v_shift = shift_h - level_hi
let cc = 1u * (t_cc_hi - t_cc_lo) / 1.0
echo "c1_heavy = $&c1_heavy"
echo "c1_light = $&c1_light"
echo "v_plate = $&v_plate"
echo "v_shift = $&v_shift"
echo "cc = $&cc"
.endc
.end
