Insera model currents: amplifier tail and follower currents of the bias in each configuration, and their tracking of the sensed load

* Four copies of the bias: light, heavy, and each with boost. Each output goes into the input device
* of the block that mirrors it: the amplifier's tail diode (mirrored 2:1 into the tail), its folding
* sinks' diode (1:1 into each sink) and the follower's diode (1:1). The sense input takes 0, then
* 20 uA from 4 us, as at a few mA of load.
.subckt bias_loads VIN VSS ITAIL IFOL ISINK_D ICMP
xmtd ITAIL ITAIL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfd IFOL IFOL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsd ISINK_D ISINK_D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=10 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmcd ICMP ICMP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bias_loads

vin vin 0 {vdd}
ren vin en 1k
ron vin on 1k

* LIGHT
xbias_l vin 0 en 0 0 isns_l itail_l isink_l ifol_l icmp_l vcasn_l vcasp_l insera_bias
isns_l vin isns_l pwl(0 0 4u 0 4.1u 20u)
vtail_l itail_l tail_l 0
vfol_l ifol_l fol_l 0
vsink_l sink_l isink_l 0
xload_l vin 0 tail_l fol_l sink_l icmp_l bias_loads

* HEAVY
xbias_h vin 0 en on 0 isns_h itail_h isink_h ifol_h icmp_h vcasn_h vcasp_h insera_bias
isns_h vin isns_h pwl(0 0 4u 0 4.1u 20u)
vtail_h itail_h tail_h 0
vfol_h ifol_h fol_h 0
vsink_h sink_h isink_h 0
xload_h vin 0 tail_h fol_h sink_h icmp_h bias_loads

* LIGHT, BOOST
xbias_lb vin 0 en 0 on isns_lb itail_lb isink_lb ifol_lb icmp_lb vcasn_lb vcasp_lb insera_bias
isns_lb vin isns_lb pwl(0 0 4u 0 4.1u 20u)
vtail_lb itail_lb tail_lb 0
vfol_lb ifol_lb fol_lb 0
vsink_lb sink_lb isink_lb 0
xload_lb vin 0 tail_lb fol_lb sink_lb icmp_lb bias_loads

* HEAVY, BOOST
xbias_hb vin 0 en on on isns_hb itail_hb isink_hb ifol_hb icmp_hb vcasn_hb vcasp_hb insera_bias
isns_hb vin isns_hb pwl(0 0 4u 0 4.1u 20u)
vtail_hb itail_hb tail_hb 0
vfol_hb ifol_hb fol_hb 0
vsink_hb sink_hb isink_hb 0
xload_hb vin 0 tail_hb fol_hb sink_hb icmp_hb bias_loads

.control
set num_threads=1
save i(vtail_l) i(vfol_l) i(vsink_l) i(vtail_h) i(vfol_h) i(vsink_h) i(vtail_lb) i(vfol_lb) i(vsink_lb)
+ i(vtail_hb) i(vfol_hb) i(vsink_hb)
tran 10n 8u
foreach config l h lb hb
  meas tran tail0_$config avg i(vtail_$config) from=3.5u to=4u
  meas tran tail1_$config avg i(vtail_$config) from=7.5u to=8u
  meas tran fol0_$config avg i(vfol_$config) from=3.5u to=4u
  meas tran fol1_$config avg i(vfol_$config) from=7.5u to=8u
  meas tran sink0_$config avg i(vsink_$config) from=3.5u to=4u
  meas tran sink1_$config avg i(vsink_$config) from=7.5u to=8u
end
* The amplifier's tail is twice its diode current. Tracking is per ampere of sense current.
let i_tail_light = -2 * tail0_l
let i_tail_heavy = -2 * tail0_h
let i_tail_light_boost = -2 * tail0_lb
let i_tail_boost = -2 * tail0_hb
let i_fol_light = -fol0_l
let i_fol_heavy = -fol0_h
let i_fol_light_boost = -fol0_lb
let i_fol_boost = -fol0_hb
let track_tail = -2 * (tail1_h - tail0_h) / 20u
let track_tail_boost = -2 * (tail1_hb - tail0_hb) / 20u
let track_fol = -(fol1_h - fol0_h) / 20u
let i_sink_light = -sink0_l
let i_sink_heavy = -sink0_h
let i_sink_light_boost = -sink0_lb
let i_sink_boost = -sink0_hb
let track_sink = -(sink1_h - sink0_h) / 20u
echo "i_tail_light = $&i_tail_light"
echo "i_tail_heavy = $&i_tail_heavy"
echo "i_tail_light_boost = $&i_tail_light_boost"
echo "i_tail_boost = $&i_tail_boost"
echo "i_fol_light = $&i_fol_light"
echo "i_fol_heavy = $&i_fol_heavy"
echo "i_fol_light_boost = $&i_fol_light_boost"
echo "i_fol_boost = $&i_fol_boost"
echo "track_tail = $&track_tail"
echo "track_tail_boost = $&track_tail_boost"
echo "track_fol = $&track_fol"
echo "i_sink_light = $&i_sink_light"
echo "i_sink_heavy = $&i_sink_heavy"
echo "i_sink_light_boost = $&i_sink_light_boost"
echo "i_sink_boost = $&i_sink_boost"
echo "track_sink = $&track_sink"
.endc
.end
