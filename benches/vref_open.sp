Insera vref_open: VREF pin left open with VIN, VDD18 and EN up
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
* The open pin keeps its wiring capacitance and a leakage path of 1 GOhm.
cref vref 0 1p
rref vref 0 1g
xclk clk 0 clock
ven en_src 0 pwl(0 0 0.105u 0 0.107u {vdd18})
ren en_src en 1k
vrange range_src 0 {vdd18}
rrange range_src range 1k
xdut vin 0 vout vref vdd18 en range clk pg insera_ldo
cpg pg 0 10f

* LOAD
cl vout 0 2n
vload set 0 1
xload vout 0 set load_sink

.control
set num_threads=1
save v(vout) v(pg) v(vdd18) v(vref)
tran 5n 8u
* With no reference there is no set output, so PG high at any time is a fault.
let pg_share = v(pg) / v(vdd18)
let vset = 0 * v(vout)
wrdata events.txt v(vout) pg_share vset
.endc
.end
