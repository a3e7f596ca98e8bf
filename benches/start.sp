* insera_bias start-up with its loads, wake-up configuration (heavy range, boost)

.param vin = {vdd}

* ENABLE STEP AND TOGGLE
VINA vin_a 0 {vin}
VENA en_a_src 0 PWL(0 0 0.2u 0 0.202u {vin} 3u {vin} 3.002u 0 4u 0 4.002u {vin})
RENA en_a_src en_a 1k
RRHA vin_a rh_a 1k
RBOA vin_a bo_a 1k
XA vin_a 0 en_a rh_a bo_a isns_a itail_a isink_a ifol_a icmp_a vcasn_a vcasp_a insera_bias

* FAST INPUT RAMP, ENABLE TIED HIGH
VINF vin_f 0 PWL(0 0 0.2u 0 1.2u {vin})
RENF vin_f en_f 1k
RRHF vin_f rh_f 1k
RBOF vin_f bo_f 1k
XF vin_f 0 en_f rh_f bo_f isns_f itail_f isink_f ifol_f icmp_f vcasn_f vcasp_f insera_bias

* SLOW INPUT RAMP, ENABLE TIED HIGH
VINS vin_s 0 PWL(0 0 0.2u 0 100.2u {vin})
RENS vin_s en_s 1k
RRHS vin_s rh_s 1k
RBOS vin_s bo_s 1k
XS vin_s 0 en_s rh_s bo_s isns_s itail_s isink_s ifol_s icmp_s vcasn_s vcasp_s insera_bias

* REFERENCE, ENABLED FROM THE START
VINR vin_r 0 {vin}
RENR vin_r en_r 1k
XR vin_r 0 en_r en_r en_r isns_r itail_r isink_r ifol_r icmp_r vcasn_r vcasp_r insera_bias

* LOADS
.subckt bias_load vin isns tail isink ifol icmp
XPT tail tail vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPF ifol ifol vin vin sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=2 ad=5.8 as=11.6 pd=20.58 ps=41.16
XPC icmp icmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNK isink isink 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPS isns sense vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ES sense_src 0 vin 0 1
VS sense_src sense_ref -1.0
RS sense_ref sense 10k
.ends
XLA vin_a isns_a tail_a isink_a ifol_a icmp_a bias_load
XLF vin_f isns_f tail_f isink_f ifol_f icmp_f bias_load
XLS vin_s isns_s tail_s isink_s ifol_s icmp_s bias_load
XLR vin_r isns_r tail_r isink_r ifol_r icmp_r bias_load

* ITAIL SENSE
VTA itail_a tail_a 0
VTF itail_f tail_f 0
VTS itail_s tail_s 0
VTR itail_r tail_r 0
HA sense_a 0 VTA -1
HF sense_f 0 VTF -1
HS sense_s 0 VTS -1
HR sense_r 0 VTR -0.9

.control
set num_threads=1
.endc

* Gear integration: trapezoidal ringing on the diode loads gave false crossings of the 90 % level.
.options method=gear
.tran 10n 106u 0 20n
.save v(sense_a) v(sense_f) v(sense_s) v(sense_r) v(vcasn_a)

* LAST CROSSING OF 90 % OF THE REFERENCE, AND OF 1 V ON VCASN
.meas tran cross_step when v(sense_a)=v(sense_r) cross=LAST from=0.2u to=2.95u
.meas tran cross_toggle when v(sense_a)=v(sense_r) cross=LAST from=4u to=7u
.meas tran cross_fast when v(sense_f)=v(sense_r) cross=LAST from=0.2u to=7u
.meas tran cross_slow when v(sense_s)=v(sense_r) cross=LAST from=0.2u to=106u
.meas tran cross_vcasn when v(vcasn_a)=1.0 cross=LAST from=0.2u to=2.95u

.meas tran t_step param='(cross_step-0.202u)*1e6'
.meas tran t_toggle param='(cross_toggle-4.002u)*1e6'
.meas tran t_fast param='max(cross_fast-1.1u, 0)*1e6'
.meas tran t_slow param='max(cross_slow-90.2u, 0)*1e6'
.meas tran t_bias param='max(max(t_step, t_toggle), max(t_fast, t_slow))'
.meas tran t_vcasn_1v param='(cross_vcasn-0.202u)*1e6'

.end
