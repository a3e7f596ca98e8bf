Insera model iv: pass device current against gate drive, gate capacitance, sense ratio and preload

* Every segment on. The output is held 2 V below VIN, so the table is the saturated current that
* the dropout limit of the model then bounds. The sense fingers feed a diode like the bias's.
vin vin 0 {vdd}
ron vin on 1k
vdrive vin pgate 0
vo vout_src 0 {vdd - 2}
vprobe vout_src vout 0
xpass vin 0 pgate vout isns on on on on on on 0 insera_pass
vsns isns isns_d 0
xmsd isns_d isns_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* GATE CAPACITANCE
* The gate of every segment discharged from VIN by 20 uA with the output held at 3.3 V.
vog vout_g 0 3.3
xgate vin 0 pgate_g vout_g isns_g on on on on on on 0 insera_pass
xmsdg isns_g isns_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=160 L=2 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
igate pgate_g 0 pwl(0 0 10n 20u)
.ic v(pgate_g)={vdd}

* PRELOAD
* Its resistor alone, the pass device off, the output held at 3.3 V.
vop vout_p_src 0 3.3
vpre vout_p_src vout_p 0
xpre vin 0 vin vout_p isns_p on 0 0 0 0 0 on insera_pass

.control
set num_threads=1
* Pass current per um of the 2000 um, every 0.15 V of gate drive from 0 to 3 V
dc vdrive 0 3.0 0.15
let ip = -i(vprobe) / 2000
let ipass = -i(vprobe)
let isense = i(vsns)
let k = 0
while k < 21
  let value = ip[k]
  echo "pass_i_$&k = $&value"
  let k = k + 1
end
meas dc drive_5m when ipass=5m
meas dc isense_5m find isense at=drive_5m
let sense_ratio = isense_5m / 5m
echo "sense_ratio = $&sense_ratio"
tran 2n 3u
meas tran vin_level find v(vin) at=1n
let level_hi = vin_level - 0.5
let level_lo = vin_level - 1.5
meas tran t_hi when v(pgate_g)=level_hi fall=1
meas tran t_lo when v(pgate_g)=level_lo fall=1
let c_gate = 20u * (t_lo - t_hi) / 1.0 / 2000
meas tran i_pre avg i(vpre) from=2u to=3u
let r_preload = 3.3 / i_pre
echo "c_gate = $&c_gate"
echo "r_preload = $&r_preload"
.endc
.end
