Insera sag: 1 mA, VIN sags to {vsag} and is recharged in {trec}
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

.param vsag=3.0 trec=0.2u heavy=1

* SUPPLY
* Regulated from 4.5 us in either range, VIN falls to the sag level in 1 us from 5 us, stays there
* 1.5 us and is recharged in trec, as the low side turns on.
vsrc src 0 pwl(0 {vdd} 5u {vdd} 6u {vsag} 7.5u {vsag} {7.5u + trec} {vdd})
rsrc src vin 0.5
cboot vin esr 100n
resr esr 0 0.02

vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xclk clk 0 clock
ven en_src 0 pwl(0 0 0.105u 0 0.107u {vdd18})
ren en_src en 1k
vrange range_src 0 {heavy * vdd18}
rrange range_src range 1k
xdut vin 0 vout vref vdd18 en range clk pg insera_ldo
cpg pg 0 10f

* LOAD
cl vout 0 2n
vload set 0 1
xload vout 0 set load_sink

.tran 5n {12.8u + trec}

.control
set num_threads=1
save v(vout) v(pg) v(vdd18) v(vin)
run
let pg_share = v(pg) / v(vdd18)
let vset = 3.3 + 0 * v(vout)
wrdata events.txt v(vout) pg_share vset
.endc
.end
