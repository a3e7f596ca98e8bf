* insera_lsup and insera_lsdn: delay, static current, missing and late VDD18, HOLD

* SUPPLIES
vin vin 0 {vdd}
v18 vdd18 0 {vdd18}
vmu vin vin_up 0
vmd vdd18 vdd18_dn 0

* UP SHIFTER
va_up src_up 0 pulse(0 {vdd18} 100n 2n 2n 300n 800n)
ra_up src_up a_up 1k
xup vdd18 vin_up 0 a_up y_up 0 insera_lsup
cy_up y_up 0 50f
xlp_up yl_up y_up vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_up yl_up y_up 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DOWN SHIFTER
* The load stands for the input of sky130_fd_sc_hd__buf_1 plus 10 fF of wire.
va_dn src_dn 0 pulse(0 {vdd} 100n 2n 2n 300n 800n)
ra_dn src_dn a_dn 1k
xdn vin vdd18_dn 0 a_dn y_dn insera_lsdn
cy_dn y_dn 0 10f
xlp_dn yl_dn y_dn vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
xln_dn yl_dn y_dn 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62

* VDD18 MISSING, SLOW VIN RAMP
vin_slow vin_slow 0 pwl(0 0 1u 0 101u 5.5)
vms vin_slow vin_slow_up 0
ra_slow a_slow 0 1k
xslow 0 vin_slow_up 0 a_slow y_slow 0 insera_lsup
cy_slow y_slow 0 50f
xlp_slow yl_slow y_slow vin_slow vin_slow sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_slow yl_slow y_slow 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD18 MISSING, FAST VIN RAMP
vin_fast vin_fast 0 pwl(0 0 1u 0 2u 5.5)
ra_fast a_fast 0 1k
xfast 0 vin_fast 0 a_fast y_fast 0 insera_lsup
cy_fast y_fast 0 50f
xlp_fast yl_fast y_fast vin_fast vin_fast sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_fast yl_fast y_fast 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD18 LATE
* VDD18 ramps in 10 us, starting 18 us after VIN is up. A comes from a cell on VDD18 that holds it low.
vin_late vin_late 0 pwl(0 0 1u 0 2u {vdd})
v18_late vdd18_late 0 pwl(0 0 20u 0 30u {vdd18})
ra_late a_late 0 1k
xlate vdd18_late vin_late 0 a_late y_late 0 insera_lsup
cy_late y_late 0 50f
xlp_late yl_late y_late vin_late vin_late sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_late yl_late y_late 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD FROM THE HIGH STATE
* A is high from the start. HOLD rises at 1 us and falls at 2 us, once with VDD18 at its corner
* value and once during a dip of VDD18 to 0.9 V, where A follows VDD18 as the output of a cell on
* that supply does.
vh hold_src 0 pulse(0 {vdd} 1u 2n 2n 1u 10u)
rh hold_src hold 1k
ch hold 0 50f
v18_dip vdd18_dip 0 pwl(0 {vdd18} 0.5u {vdd18} 0.51u 0.9 2.5u 0.9 2.51u {vdd18})
ra_hs vdd18 a_hs 1k
xhs vdd18 vin 0 a_hs y_hs hold insera_lsup
cy_hs y_hs 0 50f
xlp_hs yl_hs y_hs vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_hs yl_hs y_hs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ra_hd vdd18_dip a_hd 1k
xhd vdd18_dip vin 0 a_hd y_hd hold insera_lsup
cy_hd y_hd 0 50f
xlp_hd yl_hd y_hd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_hd yl_hd y_hd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 0.1n 110u 0 10n

* DELAYS
* The down shifter is timed from A crossing VDD18/2, near its own input threshold, because a
* trigger at VIN/2 falls after its output has already moved.
.meas tran t_up_rise trig v(a_up) val={vdd18/2} rise=1 targ v(y_up) val={vdd/2} rise=1
.meas tran t_up_fall trig v(a_up) val={vdd18/2} fall=1 targ v(y_up) val={vdd/2} fall=1
.meas tran t_dn_rise trig v(a_dn) val={vdd18/2} rise=1 targ v(y_dn) val={vdd18/2} rise=1
.meas tran t_dn_fall trig v(a_dn) val={vdd18/2} fall=1 targ v(y_dn) val={vdd18/2} fall=1
.meas tran lsup_tpd_rise param='t_up_rise*1e9'
.meas tran lsup_tpd_fall param='t_up_fall*1e9'
.meas tran lsdn_tpd_rise param='t_dn_rise*1e9'
.meas tran lsdn_tpd_fall param='t_dn_fall*1e9'

* STATIC CURRENT
.meas tran i_up_high avg i(vmu) from=300n to=395n
.meas tran i_up_low avg i(vmu) from=700n to=895n
.meas tran i_dn_high avg i(vmd) from=300n to=395n
.meas tran i_dn_low avg i(vmd) from=700n to=895n
.meas tran lsup_iin_high_na param='i_up_high*1e9'
.meas tran lsup_iin_low_na param='i_up_low*1e9'
.meas tran lsdn_i18_high_na param='i_dn_high*1e9'
.meas tran lsdn_i18_low_na param='i_dn_low*1e9'

* MISSING AND LATE VDD18
.meas tran lsup_y_novdd18_slow max v(y_slow) from=0 to=110u
.meas tran lsup_y_novdd18_fast max v(y_fast) from=0 to=110u
.meas tran lsup_y_vdd18_late max v(y_late) from=0 to=110u
.meas tran i_slow avg i(vms) from=102u to=109u
.meas tran lsup_iin_novdd18_na param='i_slow*1e9'

* HOLD
* The forced level is the highest Y from 20 ns after HOLD rises until it falls. The release is
* timed only at VDD18's own level, since A follows the dip back up in the other case.
.meas tran t_hold trig v(hold) val={vdd/2} rise=1 targ v(y_hs) val={vdd/2} fall=1
.meas tran t_hold_dip trig v(hold) val={vdd/2} rise=1 targ v(y_hd) val={vdd/2} fall=1
.meas tran t_release trig v(hold) val={vdd/2} fall=1 targ v(y_hs) val={vdd/2} rise=1
.meas tran y_hold max v(y_hs) from=1.02u to=2u
.meas tran y_hold_dip max v(y_hd) from=1.02u to=2u
.meas tran y_dip_high min v(y_hd) from=0.6u to=0.99u
.meas tran lsup_hold_time_ns param='t_hold*1e9'
.meas tran lsup_hold_dip_time_ns param='t_hold_dip*1e9'
.meas tran lsup_hold_release_ns param='t_release*1e9'
.meas tran lsup_hold_y_mv param='y_hold*1e3'
.meas tran lsup_hold_dip_y_mv param='y_hold_dip*1e3'
.meas tran lsup_y_dip_unheld param='y_dip_high'

.save v(a_up) v(y_up) v(a_dn) v(y_dn) v(y_slow) v(y_fast) v(y_late) v(hold) v(y_hs) v(y_hd) i(vmu) i(vmd) i(vms)

.control
set num_threads=1
.endc

.end
