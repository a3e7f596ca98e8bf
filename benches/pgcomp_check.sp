* insera_pgcomp: thresholds, hysteresis, supply current, output with the bias off, output clamp

* SUPPLIES
vin vin 0 {vdd}
v18 vdd18 0 {vdd18}
vm vin vin_cmp 0
vm_off vin vin_off 0

* REFERENCE
vref vref_src 0 1.2
rref vref_src vref 1k

* BIAS SINK
* A g5v0d10v5 mirror sinks 1 uA out of each IB. The reference is removed at 600 us to check that Y
* falls when the bias goes away.
iref vin bias_gate pwl(0 1u 600u 1u 602u 0)
xbd bias_gate bias_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs ib bias_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAP
* Ramps of 0.5 mV/us cross both thresholds. Steps to VREF + 100 mV and VREF - 50 mV follow for
* the response, and the tap stays high while the bias is removed. PGH and VOUT sit inside the
* window.
vpgt pgt_src 0 pwl(0 1.15 20u 1.15 260u 1.27 280u 1.27 520u 1.15 560u 1.15 560.01u 1.3
+ 575u 1.3 575.01u 1.15 585u 1.15 585.01u 1.3)
rpgt pgt_src pgt 450k
vpgh pgh_src 0 1.15
rpgh pgh_src pgh 280k
vout vout 0 3.3

* COMPARATOR AND ITS LOAD
xcmp vin_cmp 0 vref pgt pgh ib vout y vin_cmp insera_pgcomp
xload vin vdd18 0 y pg insera_lsdn
cpg pg 0 10f

* BIAS OFF FROM THE START
* PGH above VREF and the output pin at 3.6 V: the clamp must stay off.
xbs_off ib_off 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpgt_off pgt_off_src 0 1.3
rpgt_off pgt_off_src pgt_off 450k
vpgh_off pgh_off_src 0 1.25
rpgh_off pgh_off_src pgh_off 280k
vout_off vout_off_src 0 3.6
vm_clamp_off vout_off_src vout_off 0
xoff vin_off 0 vref pgt_off pgh_off ib_off vout_off y_off 0 insera_pgcomp
xload_off vin vdd18 0 y_off pg_off insera_lsdn

* UPPER THRESHOLD
* PGH crosses VREF at 0.5 mV/us both ways with PGT in the window. The output pin sits on 3.3 V.
vref_up vref_up_src 0 1.2
rref_up vref_up_src vref_up 1k
xbs_up ib_up bias_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpgt_up pgt_up_src 0 1.3
rpgt_up pgt_up_src pgt_up 450k
vpgh_up pgh_up_src 0 pwl(0 1.17 20u 1.17 140u 1.23 160u 1.23 280u 1.17)
rpgh_up pgh_up_src pgh_up 280k
xup vin 0 vref_up pgt_up pgh_up ib_up vout y_up vin insera_pgcomp
xload_up vin vdd18 0 y_up pg_up insera_lsdn

* CLAMP
* The output pin on 2 nF charged to 3.6 V, with PGT and PGH from the divider on the same node.
* Once the clamp has pulled it back, 2 mA and then 10 mA are pushed in, as from the pass device.
* A second comparator holds its pin at 3.3 V for the leakage inside the window, its taps from a
* lumped copy of the divider.
ren vin bias_en 1k
xbs_cl ib_cl bias_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccl vcl 0 2n
ipush 0 vcl pwl(0 0 20u 0 20.1u 2m 40u 2m 40.1u 10m 60u 10m 60.1u 0)
vm_cl vcl vcl_pin 0
xdiv_cl vcl fb_cl pgt_cl pgh_cl 0 bias_en insera_div
xcl vin 0 vref_up pgt_cl pgh_cl ib_cl vcl_pin y_cl vin insera_pgcomp
xbs_win ib_win bias_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vwin vwin 0 3.3
vm_win vwin vwin_pin 0
xrt_win vwin pgt_win 0 sky130_fd_pr__res_high_po w=0.35 l=696.8
xrm_win pgt_win pgh_win 0 sky130_fd_pr__res_high_po w=0.35 l=52
xrb_win pgh_win 0 0 sky130_fd_pr__res_high_po w=0.35 l=395.2
xwin vin 0 vref_up pgt_win pgh_win ib_win vwin_pin y_win vin insera_pgcomp

* CLAMP WHILE THE BIAS STARTS
* The output pin held at 3.3 V, as on a wake-up from a charged output, and the bias sink started
* at 5 us.
iref_st vin bias_gate_st pwl(0 0 5u 0 5.01u 1u)
xbd_st bias_gate_st bias_gate_st 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs_st ib_st bias_gate_st 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_st vwin vst_pin 0
xdiv_st vwin fb_st pgt_st pgh_st 0 bias_en insera_div
xst vin 0 vref_up pgt_st pgh_st ib_st vst_pin y_st vin insera_pgcomp

.ic v(vcl)=3.6
.tran 10n 700u 0 50n

* THRESHOLDS
.meas tran v_rise find v(pgt) when v(y)={vdd/2} rise=1
.meas tran v_fall find v(pgt) when v(y)={vdd/2} fall=1
.meas tran v_ref avg v(vref) from=10u to=600u
.meas tran pgcomp_rise_mv param='(v_rise-v_ref)*1e3'
.meas tran pgcomp_fall_mv param='(v_fall-v_ref)*1e3'
.meas tran pgcomp_hyst_mv param='(v_rise-v_fall)*1e3'

* UPPER THRESHOLDS
* Taken at the source of the tap, because the switching edge kicks the pin for a few ns.
.meas tran v_up_rise find v(pgh_up_src) when v(y_up)={vdd/2} fall=1
.meas tran v_up_fall find v(pgh_up_src) when v(y_up)={vdd/2} rise=1 from=150u
.meas tran v_ref_up avg v(vref_up) from=10u to=280u
.meas tran pgcomp_upper_rise_mv param='(v_up_rise-v_ref_up)*1e3'
.meas tran pgcomp_upper_fall_mv param='(v_up_fall-v_ref_up)*1e3'

* KICK INTO THE TAP
.meas tran kick max par('abs(v(pgt)-v(pgt_src))') from=20u to=540u
.meas tran pgcomp_kick_mv param='kick*1e3'

* RESPONSE
.meas tran t_rise trig v(pgt_src) val=1.2 rise=2 targ v(y) val={vdd/2} rise=2
.meas tran t_fall trig v(pgt_src) val=1.2 fall=2 targ v(y) val={vdd/2} fall=2
.meas tran pgcomp_trise_us param='t_rise*1e6'
.meas tran pgcomp_tfall_us param='t_fall*1e6'

* SUPPLY CURRENT
* Taken at the VIN pin, so it includes the 1 uA that IB carries to the bias block.
.meas tran i_low avg i(vm) from=10u to=19u
.meas tran i_high avg i(vm) from=265u to=278u
.meas tran pgcomp_iin_low param='i_low*1e6'
.meas tran pgcomp_iin_high param='i_high*1e6'

* BIAS OFF
.meas tran pgcomp_y_biasoff max v(y_off) from=10u to=700u
.meas tran i_off avg i(vm_off) from=600u to=700u
.meas tran pgcomp_iin_biasoff_na param='i_off*1e9'
.meas tran pgcomp_y_biasremoved avg v(y) from=680u to=700u
.meas tran i_clamp_off avg i(vm_clamp_off) from=600u to=700u
.meas tran clamp_biasoff_na param='i_clamp_off*1e9'

* CLAMP
.meas tran i_clamp find i(vm_cl) when v(vcl)=3.55 fall=1
.meas tran clamp_ma param='i_clamp*1e3'
.meas tran clamp_vmin min v(vcl) from=0 to=1u
.meas tran pp_2ma pp v(vcl) from=30u to=40u
.meas tran pp_10ma pp v(vcl) from=50u to=60u
.meas tran clamp_ripple_mv param='max(pp_2ma, pp_10ma)*1e3'
.meas tran v_hold avg v(vcl) from=50u to=60u
.meas tran clamp_hold_pct param='v_hold/3.3*100'
.meas tran i_leak avg i(vm_win) from=600u to=700u
.meas tran clamp_leak_na param='i_leak*1e9'
.meas tran i_start max i(vm_st) from=4u to=20u
.meas tran clamp_start_ua param='i_start*1e6'

.save v(pgt) v(pgt_src) v(y) v(vref) v(y_off) i(vm) i(vm_off) i(vm_clamp_off) v(pgh_up_src) v(y_up)
+ v(vref_up) v(vcl) i(vm_cl) i(vm_win) i(vm_st)

.control
set num_threads=1
.endc

.end
