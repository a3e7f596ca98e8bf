* insera_bias output currents, cascode gates and shutdown current

.param vin = {vdd}

VIN vin 0 {vin}

* CONTROLS
VEN en_src 0 PWL(0 0 0.1u 0 0.102u {vin})
REN en_src en 1k
VRH rh_src 0 PWL(0 0 4u 0 4.002u {vin} 10u {vin} 10.002u 0)
RRH rh_src rh 1k
VBO bo_src 0 PWL(0 0 6u 0 6.002u {vin} 8.5u {vin} 8.502u 0)
RBO bo_src bo 1k
VOFF off 0 0

* LOAD SENSE AT 0 AND 40 UA
XA vin_a 0 en rh bo isns_a itail_a isink_a ifol_a icmp_a vcasn_a vcasp_a insera_bias
VSA vin vin_a 0
VTA tail_a itail_a 0
VKA isink_a sink_a 0
VFA fol_a ifol_a 0
VCA cmp_a icmp_a 0
ISA vin isns_a 0

XB vin_b 0 en rh bo isns_b itail_b isink_b ifol_b icmp_b vcasn_b vcasp_b insera_bias
VSB vin vin_b 0
VTB tail_b itail_b 0
VKB isink_b sink_b 0
VFB fol_b ifol_b 0
VCB cmp_b icmp_b 0
ISB vin isns_b 40u

* SHUTDOWN
XC vin_c 0 off off off isns_c itail_c isink_c ifol_c icmp_c vcasn_c vcasp_c insera_bias
VSC vin vin_c 0
VTC tail_c itail_c 0
VKC isink_c sink_c 0
VFC fol_c ifol_c 0
VCC cmp_c icmp_c 0
ISC vin isns_c 0

* PIN VOLTAGES SEEN IN THE REGULATOR
EREF top 0 vin 0 1
VT1 top tail_a 1.1
VT2 top tail_b 1.1
VT3 top tail_c 1.1
VK1 sink_a 0 0.8
VK2 sink_b 0 0.8
VK3 sink_c 0 0.8
VF1 top fol_a 1.2
VF2 top fol_b 1.2
VF3 top fol_c 1.2
VC1 top cmp_a 1.0
VC2 top cmp_b 1.0
VC3 top cmp_c 1.0

.control
set num_threads=1
.endc

.options method=gear
.tran 10n 11u
.save i(VSA) i(VSB) i(VSC) i(VTA) i(VTB) i(VKA) i(VKB) i(VFA) i(VFB) i(VCA) i(VCB) v(vcasn_a) v(vcasp_a) v(vin)

* LIGHT
.meas tran itail_light_0a avg i(VTA) from=3u to=4u
.meas tran isink_light_0a avg i(VKA) from=3u to=4u
.meas tran ifol_light_0a avg i(VFA) from=3u to=4u
.meas tran icmp_light_0a avg i(VCA) from=3u to=4u
.meas tran itail_light_40a avg i(VTB) from=3u to=4u
.meas tran isink_light_40a avg i(VKB) from=3u to=4u
.meas tran ifol_light_40a avg i(VFB) from=3u to=4u
.meas tran vin_light_a avg i(VSA) from=3u to=4u
.meas tran vcasn_a avg v(vcasn_a) from=3u to=4u
.meas tran vcasp_a avg v(vcasp_a) from=3u to=4u

* HEAVY
.meas tran itail_heavy_0a avg i(VTA) from=5u to=6u
.meas tran isink_heavy_0a avg i(VKA) from=5u to=6u
.meas tran ifol_heavy_0a avg i(VFA) from=5u to=6u
.meas tran itail_heavy_40a avg i(VTB) from=5u to=6u
.meas tran isink_heavy_40a avg i(VKB) from=5u to=6u
.meas tran ifol_heavy_40a avg i(VFB) from=5u to=6u
.meas tran vin_heavy_a avg i(VSA) from=5u to=6u

* HEAVY WITH BOOST
.meas tran itail_boost_0a avg i(VTA) from=7u to=8u
.meas tran isink_boost_0a avg i(VKA) from=7u to=8u
.meas tran ifol_boost_0a avg i(VFA) from=7u to=8u
.meas tran icmp_boost_0a avg i(VCA) from=7u to=8u
.meas tran itail_boost_40a avg i(VTB) from=7u to=8u
.meas tran isink_boost_40a avg i(VKB) from=7u to=8u
.meas tran ifol_boost_40a avg i(VFB) from=7u to=8u
.meas tran ioff_a avg i(VSC) from=7u to=8u

* 0.2 US AFTER EACH RANGE OR BOOST EDGE
.meas tran itail_up_a find i(VTA) at=4.2u
.meas tran ifol_up_a find i(VFA) at=4.2u
.meas tran isink_up_a find i(VKA) at=4.2u
.meas tran itail_bo_a find i(VTA) at=6.2u
.meas tran ifol_bo_a find i(VFA) at=6.2u
.meas tran isink_bo_a find i(VKA) at=6.2u
.meas tran itail_bd_a find i(VTA) at=8.7u
.meas tran ifol_bd_a find i(VFA) at=8.7u
.meas tran isink_bd_a find i(VKA) at=8.7u
.meas tran itail_dn_a find i(VTA) at=10.2u
.meas tran ifol_dn_a find i(VFA) at=10.2u
.meas tran isink_dn_a find i(VKA) at=10.2u

.meas tran itail_light_0 param='itail_light_0a*1e6'
.meas tran isink_light_0 param='isink_light_0a*1e6'
.meas tran ifol_light_0 param='ifol_light_0a*1e6'
.meas tran icmp_light param='icmp_light_0a*1e6'
.meas tran itail_light_40 param='itail_light_40a*1e6'
.meas tran isink_light_40 param='isink_light_40a*1e6'
.meas tran ifol_light_40 param='ifol_light_40a*1e6'
.meas tran itail_heavy_0 param='itail_heavy_0a*1e6'
.meas tran isink_heavy_0 param='isink_heavy_0a*1e6'
.meas tran ifol_heavy_0 param='ifol_heavy_0a*1e6'
.meas tran itail_heavy_40 param='itail_heavy_40a*1e6'
.meas tran isink_heavy_40 param='isink_heavy_40a*1e6'
.meas tran ifol_heavy_40 param='ifol_heavy_40a*1e6'
.meas tran itail_boost_0 param='itail_boost_0a*1e6'
.meas tran isink_boost_0 param='isink_boost_0a*1e6'
.meas tran ifol_boost_0 param='ifol_boost_0a*1e6'
.meas tran icmp_boost param='icmp_boost_0a*1e6'
.meas tran itail_boost_40 param='itail_boost_40a*1e6'
.meas tran isink_boost_40 param='isink_boost_40a*1e6'
.meas tran ifol_boost_40 param='ifol_boost_40a*1e6'
.meas tran vcasn param='vcasn_a'
.meas tran vcasp_drop param='vin-vcasp_a'
.meas tran iown_light param='(vin_light_a-isink_light_0a)*1e6'
.meas tran iown_heavy param='(vin_heavy_a-isink_heavy_0a)*1e6'
.meas tran ioff param='ioff_a*1e6'
.meas tran settle_heavy_pct param='100*min(min(itail_up_a/itail_heavy_0a, ifol_up_a/ifol_heavy_0a), isink_up_a/isink_heavy_0a)'
.meas tran settle_boost_pct param='100*min(min(itail_bo_a/itail_boost_0a, ifol_bo_a/ifol_boost_0a), isink_bo_a/isink_boost_0a)'
.meas tran settle_unboost_pct param='100*max(max(itail_bd_a/itail_heavy_0a, ifol_bd_a/ifol_heavy_0a), isink_bd_a/isink_heavy_0a)'
.meas tran settle_light_pct param='100*max(max(itail_dn_a/itail_light_0a, ifol_dn_a/ifol_light_0a), isink_dn_a/isink_light_0a)'

.end
