Insera model precharged: transistor wake-up for the model bench in the heavy range at 1 mA from a 3.0 V pre-charged output
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference
xclk clk 0 clock
* EN rises 4 ns after a clock edge, which it just misses, so the wake-up waits for the next one.
ven en_src 0 pwl(0 0 1.005u 0 1.007u {vdd18})
ren en_src en 1k
vrange range_src 0 {vdd18}
rrange range_src range 1k
xdut vin 0 vout vref vdd18 en range clk pg insera_ldo
cpg pg 0 10f

* LOAD
cl vout 0 2n
vload set 0 1
xload vout 0 set load_sink
.ic v(vout)=3.0

.control
set num_threads=1
save v(vout)
tran 5n 12u
meas tran v_peak max v(vout) from=1u to=12u
echo "v_peak = $&v_peak"
.endc
.end
