Insera vref_ramp: VREF ramped from 0 to 1.2 V over 50 us with VIN, VDD18 and EN up
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
vref_src vref_src 0 pwl(0 0 1u 0 51u 1.2)
rref vref_src vref 1k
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
tran 20n 56u
* The set output follows VREF, so PG is judged against 2.75 VREF.
let pg_share = v(pg) / v(vdd18)
let vset = 3.3 * v(vref) / 1.2
wrdata events.txt v(vout) pg_share vset
.endc
.end
