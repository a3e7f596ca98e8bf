* insera_sup: VIN lockout, VREF and VDD18 checks, wake-up delay, current, HOLD on a VDD18 dip

* SCHEDULE
.param t_dip=4u
.param t_r18a=7u t_r18b={t_r18a+(vdd18-1.3)*10u} t_r18c={t_r18b+1u} t_r18d={t_r18c+(vdd18-1.3)*10u}
.param t_vr0=25u
.param t_v0=40u t_v1={t_v0+(vdd-3.3)*1u} t_v2={t_v1+3.5u} t_v3={t_v2+7.5u} t_v4={t_v3+(vdd-3.7)*1u}
.param t_v5={t_v4+1.5u} t_v6={t_v5+(vdd-2.9)*1u} t_v8={t_v6+0.6u} t_v9={t_v8+1u}
.param t_off={t_v9+1.7u} t_l0={t_off+6u} t_l1={t_l0+30u} t_end={t_l1+4u}

* SUPPLIES AND REFERENCE
* VIN drops to 3.3 V, falls to 2.95 V and rises to 3.7 V at 1 V per 10 us, falls at 1 V/us to 2.9 V,
* and then charges from 0 V in 0.2 us with EN high. VDD18 dips to 0.9 V for 0.5 us, falls to 1.3 V
* and rises back at 1 V per 10 us, and is lost for 30 us after EN has fallen. VREF falls to 0.65 V
* and rises back at 1 V per 10 us, and then steps to 0.6 V for 0.5 us.
vin vin 0 pwl(0 {vdd} {t_v0} {vdd} {t_v1} 3.3 {t_v2} 2.95 {t_v3} 3.7 {t_v4} {vdd} {t_v5} {vdd}
+ {t_v6} 2.9 {t_v8} 2.9 {t_v8+0.1u} 0 {t_v9} 0 {t_v9+0.2u} {vdd})
v18 vdd18 0 pwl(0 {vdd18} {t_dip} {vdd18} {t_dip+10n} 0.9 {t_dip+0.5u} 0.9 {t_dip+0.51u} {vdd18}
+ {t_r18a} {vdd18} {t_r18b} 1.3 {t_r18c} 1.3 {t_r18d} {vdd18} {t_l0} {vdd18} {t_l0+0.5u} 0 {t_l1} 0
+ {t_l1+0.5u} {vdd18})
vref vref_src 0 pwl(0 1.2 {t_vr0} 1.2 {t_vr0+5.5u} 0.65 {t_vr0+6.5u} 0.65 {t_vr0+12u} 1.2
+ {t_vr0+13.5u} 1.2 {t_vr0+13.51u} 0.6 {t_vr0+14u} 0.6 {t_vr0+14.01u} 1.2)
rref vref_src vref 1k

* EN
* EN comes from a cell on VDD18, so its high level follows VDD18 through the dip and the ramps.
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd18} {t_dip} {vdd18} {t_dip+10n} 0.9 {t_dip+0.5u} 0.9
+ {t_dip+0.51u} {vdd18} {t_r18a} {vdd18} {t_r18b} 1.3 {t_r18c} 1.3 {t_r18d} {vdd18} {t_off} {vdd18}
+ {t_off+2n} 0)
ren en_src en 1k

* SUPERVISOR AND ITS NEIGHBOURS
* SUP_OK drives the input of sky130_fd_sc_hd__buf_1 plus 10 fF of wire through insera_lsdn, and HOLD
* carries 100 fF for the inputs of the other up-shifters. The meters take the block's own pins.
xen vdd18 vin 0 en bias_en hold insera_lsup
vm vin vin_sup 0
vm18 vdd18 vdd18_sup 0
xsup vin_sup 0 vref vdd18_sup bias_en sup_ok hold insera_sup
chold hold 0 100f
xok vin vdd18 0 sup_ok ok18 insera_lsdn
cok ok18 0 10f
xlp okl ok18 vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.23 as=0.23 pd=2.16 ps=2.16
xln okl ok18 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.15 as=0.15 pd=1.62 ps=1.62

* The HOLD latch closes in a few ns. Tight time-step control keeps a 20 ns step from jumping over
* it into the other stable state of the loop. Gear integration keeps the trapezoidal ringing of the
* floating divider out of the shutdown current.
.options trtol=1 method=gear
.tran 1n {t_end} 0 20n

* WAKE-UP AND CURRENT
.meas tran t_sup trig v(en) val={vdd18/2} rise=1 targ v(ok18) val={vdd18/2} rise=1
.meas tran sup_delay param='t_sup*1e6'
.meas tran i_sup avg i(vm) from=2.5u to=3.95u
.meas tran sup_current param='i_sup*1e6'

* VDD18 DIP
* HOLD must rise within about 0.2 us of the dip's start and stay high until VDD18 is back. Its
* lowest level is taken from 0.25 us into the dip. SUP_OK returns after the rising delay.
.meas tran t_dip_hold trig at={t_dip} targ v(hold) val={vdd/2} rise=1 td={t_dip}
.meas tran sup_dip_hold_us param='t_dip_hold*1e6'
.meas tran sup_dip_hold_min min v(hold) from={t_dip+0.25u} to={t_dip+0.5u}
.meas tran t_dip_back trig at={t_dip+0.51u} targ v(sup_ok) val={vdd/2} rise=1 td={t_dip+0.51u}
.meas tran sup_dip_back_us param='t_dip_back*1e6'

* VDD18 THRESHOLDS AND RISING DELAY
.meas tran sup_vdd18_fall find v(vdd18) when v(hold)={vdd/2} rise=1 td={t_r18a}
.meas tran sup_vdd18_rise find v(vdd18) when v(hold)={vdd/2} fall=1 td={t_r18c}
.meas tran t_vdd18 trig v(hold) val={vdd/2} fall=1 td={t_r18c} targ v(sup_ok) val={vdd/2} rise=1 td={t_r18c}
.meas tran sup_vdd18_delay param='t_vdd18*1e6'

* VREF CHECK
.meas tran sup_vref_th find v(vref) when v(ok18)={vdd18/2} fall=1 td={t_vr0}
.meas tran sup_vref_rise find v(vref) when v(ok18)={vdd18/2} rise=1 td={t_vr0}
.meas tran t_vref_drop trig at={t_vr0+13.51u} targ v(ok18) val={vdd18/2} fall=1 td={t_vr0+13.5u}
.meas tran sup_vref_drop_us param='t_vref_drop*1e6'

* VIN LOCKOUT
.meas tran sup_vin_fall find v(vin) when v(ok18)={vdd18/2} fall=1 td={t_v0}
.meas tran sup_vin_rise find v(vin) when v(ok18)={vdd18/2} rise=1 td={t_v2}
.meas tran t_vin_drop trig v(vin) val=3.15 fall=1 td={t_v5} targ v(ok18) val={vdd18/2} fall=1 td={t_v5}
.meas tran sup_vin_drop_us param='t_vin_drop*1e6'

* EN BEFORE VIN
.meas tran t_vin_ramp trig v(vin) val=3.5 rise=1 td={t_v9} targ v(ok18) val={vdd18/2} rise=1 td={t_v9}
.meas tran sup_vin_ramp_us param='t_vin_ramp*1e6'
.meas tran vin_ramp_glitch max v(ok18) from={t_v9} to={t_v9+0.12u}
.meas tran sup_vin_ramp_glitch_mv param='vin_ramp_glitch*1e3'

* SHUTDOWN, AND VDD18 LOST WITHOUT BIAS
.meas tran i_off avg i(vm) from={t_off+4u} to={t_off+5.95u}
.meas tran i18_off avg i(vm18) from={t_off+4u} to={t_off+5.95u}
.meas tran sup_ishdn_na param='(i_off+i18_off)*1e9'
.meas tran t_lost trig at={t_l0+0.5u} targ v(hold) val={vdd/2} rise=1 td={t_l0}
.meas tran sup_lost_hold_us param='t_lost*1e6'
.meas tran t_back trig at={t_l1} targ v(hold) val={vdd/2} fall=1 td={t_l1}
.meas tran sup_back_release_us param='t_back*1e6'

.save v(vin) v(vdd18) v(vref) v(en) v(bias_en) v(sup_ok) v(ok18) v(hold) i(vm) i(vm18)

.control
set num_threads=1
.endc

.end
