Insera model ea: linear range and saturated output current of the amplifier, heavy range

* The amplifier with its bias, the output held 1.5 V below VIN, FB swept about VREF. Its output
* current follows i_sat x tanh((VREF - FB) / v_lin), so v_lin is the saturated current over the
* slope. A second copy runs with boost for its saturated current alone. A third, with FB 0.3 V
* high, has its output ramped up towards VIN, to find how close to VIN the amplifier can pull it:
* v_top below VIN, where its current has fallen to half.
vin vin 0 {vdd}
ron vin on 1k
vref vref 0 1.2
vdiff fb vref 0
vo vin out_src 1.5
vprobe out_src out 0
xbias vin 0 on on 0 0 itail isink ifol icmp vcasn vcasp insera_bias
xea vin 0 fb vref out cx itail isink vcasn vcasp insera_ea
xmfd ifol ifol vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmcd icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vprobe_b out_src out_b 0
xbias_b vin 0 on on on 0 itail_b isink_b ifol_b icmp_b vcasn_b vcasp_b insera_bias
xea_b vin 0 fb vref out_b cx_b itail_b isink_b vcasn_b vcasp_b insera_ea
xmfd_b ifol_b ifol_b vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmcd_b icmp_b icmp_b vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vfb_t fb_t vref 0.3
vo_t vin out_t_src pwl(0 3 2u 3 22u 0.05)
vprobe_t out_t_src out_t 0
xbias_t vin 0 on on 0 0 itail_t isink_t ifol_t icmp_t vcasn_t vcasp_t insera_bias
xea_t vin 0 fb_t vref out_t cx_t itail_t isink_t vcasn_t vcasp_t insera_ea
xmfd_t ifol_t ifol_t vin vin sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmcd_t icmp_t icmp_t vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
dc vdiff -0.3 0.3 0.005
let sink = i(vprobe)
meas dc sink_low find sink at=-0.3
meas dc sink_high find sink at=0.3
meas dc sink_minus find sink at=-0.005
meas dc sink_plus find sink at=0.005
let gm = (sink_minus - sink_plus) / 0.01
let i_sat = (sink_low - sink_high) / 2
let v_lin = i_sat / gm
let sink_boost = i(vprobe_b)
meas dc sink_low_b find sink_boost at=-0.3
meas dc sink_high_b find sink_boost at=0.3
let i_sat_boost = (sink_low_b - sink_high_b) / 2
echo "ea_gm = $&gm"
echo "ea_i_sat = $&i_sat"
echo "v_lin = $&v_lin"
echo "i_sat_boost = $&i_sat_boost"
let half = i_sat / 2
set source_half = $&half
tran 20n 22u
let source = -i(vprobe_t)
let source_half = $source_half
meas tran t_half when source=source_half fall=1 from=2u
let top = v(vin) - v(out_t)
meas tran v_top find top at=t_half
echo "v_top = $&v_top"
.endc
.end
