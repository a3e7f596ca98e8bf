Insera loop_light: loop gain of the regulator in the light range, broken between DRV and PGATE
.include $ROOT/spice/insera_reg.spice
.include $ROOT/benches/lib/fixture.spice
.param iload=100u

xvin vin 0 bootstrap
xref vref 0 reference

* CONTROLS, VIN DOMAIN
ren vin en 1k
rrange range 0 1k
rgate vin gate 1k
rboost boost 0 1k
rpre pre 0 1k
roff off 0 1k

xdut vin 0 vout vref drv pgate pgt icmp en boost range gate gate off off off off pre pgh_dut insera_reg
rcmp vin icmp 1meg

* TIAN PROBE
vprobe drv pgate dc 0 ac 1
iprobe 0 drv dc 0 ac 0

* LOAD
cl vout 0 2n
il vout 0 {iload}

.control
set num_threads=1
ac dec 40 0.1 1g
let v_drv_1 = v(drv)
let i_probe_1 = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 0.1 1g
let v_drv_2 = v(drv)
let i_probe_2 = i(vprobe)
let loop = -1 / (1 - 1 / (2 * (ac1.i_probe_1 * v_drv_2 - ac1.v_drv_1 * i_probe_2) + ac1.v_drv_1 + i_probe_2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata loop.txt loop_db loop_deg
.endc
.end
