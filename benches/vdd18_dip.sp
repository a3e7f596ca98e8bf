Insera vdd18_dip: VDD18 dips to 0.9 V for 0.5 us at 10 mA, then a fresh wake-up
.include $ROOT/spice/insera_reg.spice
.include $ROOT/spice/insera_core.spice
.include $ROOT/spice/insera_seq_cosim.spice
.include $ROOT/spice/insera_ldo.spice
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
* VDD18 dips at 4 us with 20 ns edges. The clock and the pins come from the same domain, so they
* dip with it.
vdd18 vdd18 0 pwl(0 {vdd18} 4u {vdd18} 4.02u 0.9 4.5u 0.9 4.52u {vdd18})
xref vref 0 reference
vclk clk_src 0 pulse(0 {vdd18} 0 2n 2n 60.5n 125n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 0.105u 0 0.107u {vdd18})
ren en_src en 1k
vrange range_src 0 {vdd18}
rrange range_src range 1k
xdut vin 0 vout vref vdd18 en range clk pg insera_ldo
cpg pg 0 10f

* LOAD
* 10 mA from 3 us, after the preload of the wake-up has gone.
cl vout 0 2n
vload set 0 pwl(0 1 3u 1 3.1u 10)
xload vout 0 set load_sink

.control
set num_threads=1
save v(vout) v(pg) v(vdd18)
* Steps of at most 2 ns: a longer step rejected just after the supervisor's reset sent ngspice
* back past a clock edge that the co-simulated sequencer had already taken, and the Icarus shim
* stops on such a time reversal.
tran 5n 11u 0 2n
meas tran vdd18_dip_peak max v(vout) from=3.5u to=11u
meas tran dip_final avg v(vout) from=10.5u to=11u
meas tran dip_low min v(vout) from=4u to=11u
echo "vdd18_dip_peak = $&vdd18_dip_peak"
echo "vdd18_dip_final = $&dip_final"
.endc
.end
