* insera_pgcomp: thresholds, hysteresis, supply current, output with the bias off

* SUPPLIES
vin vin 0 {vdd}
v18 vdd18 0 {vdd18}
vm vin vin_cmp 0
vm_off vin vin_off 0

* REFERENCE
vref vref_src 0 1.2
rref vref_src vref 1k

* BIAS SINK
* A g5v0d10v5 mirror sinks 1 uA out of IB. The reference is removed at 600 us to check that Y
* falls when the bias goes away.
iref vin bias_gate pwl(0 1u 600u 1u 602u 0)
xbd bias_gate bias_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs ib bias_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAP
* Ramps of 0.5 mV/us cross both thresholds. Steps to VREF + 100 mV and VREF - 50 mV follow for
* the response, and the tap stays high while the bias is removed.
vpgt pgt_src 0 pwl(0 1.15 20u 1.15 260u 1.27 280u 1.27 520u 1.15 560u 1.15 560.01u 1.3
+ 575u 1.3 575.01u 1.15 585u 1.15 585.01u 1.3)
rpgt pgt_src pgt 450k

* COMPARATOR AND ITS LOAD
xcmp vin_cmp 0 vref pgt ib y insera_pgcomp
xload vin vdd18 0 y pg insera_lsdn
cpg pg 0 10f

* BIAS OFF FROM THE START
xbs_off ib_off 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpgt_off pgt_off_src 0 1.3
rpgt_off pgt_off_src pgt_off 450k
xoff vin_off 0 vref pgt_off ib_off y_off insera_pgcomp
xload_off vin vdd18 0 y_off pg_off insera_lsdn

.tran 10n 700u 0 50n

* THRESHOLDS
.meas tran v_rise find v(pgt) when v(y)={vdd/2} rise=1
.meas tran v_fall find v(pgt) when v(y)={vdd/2} fall=1
.meas tran v_ref avg v(vref) from=10u to=600u
.meas tran pgcomp_rise_mv param='(v_rise-v_ref)*1e3'
.meas tran pgcomp_fall_mv param='(v_fall-v_ref)*1e3'
.meas tran pgcomp_hyst_mv param='(v_rise-v_fall)*1e3'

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

.save v(pgt) v(pgt_src) v(y) v(vref) v(y_off) i(vm) i(vm_off)

.control
set num_threads=1
.endc

.end
