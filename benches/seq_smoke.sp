Sequencer co-simulation smoke test: wake-up, hand-over to light and back, shutdown
.include $ROOT/spice/insera_seq_cosim.spice

* SUPPLY AND STIMULUS
vvdd18 vdd18 0 {vdd18}

vclk clk_source 0 pulse(0 {vdd18} 62.5n 2n 2n 60.5n 125n)
ven en_source 0 pwl(0 0 0.5u 0 0.502u {vdd18} 14.5u {vdd18} 14.502u 0)
vrange range_source 0 pwl(0 {vdd18} 4u {vdd18} 4.002u 0 8u 0 8.002u {vdd18})
* The comparator drops for 4 ticks at 11.5 us, which pg must ignore, and for good at 12.5 us
vpgcmp pgcmp_source 0 pwl(0 0 2u 0 2.002u {vdd18} 11.5u {vdd18} 11.502u 0 12u 0 12.002u {vdd18}
+ 12.5u {vdd18} 12.502u 0)

rclk clk_source clk 1k
ren en_source en 1k
rrange range_source range 1k
rpgcmp pgcmp_source pgcmp 1k
rsup_ok vdd18 sup_ok 1k

* SEQUENCER
xseq vdd18 0 clk en range pgcmp sup_ok bias_en boost range_hi gate_en seg0 seg1 seg2 seg3 seg4 preload pg
+ insera_seq_cosim

cbias_en bias_en 0 20f
cboost boost 0 20f
crange_hi range_hi 0 20f
cgate_en gate_en 0 20f
cseg0 seg0 0 20f
cseg1 seg1 0 20f
cseg2 seg2 0 20f
cseg3 seg3 0 20f
cseg4 seg4 0 20f
cpreload preload 0 20f
cpg pg 0 20f

.save v(en) v(range) v(pgcmp) v(bias_en) v(boost) v(range_hi) v(gate_en) v(seg0) v(seg1) v(seg2) v(seg3)
+ v(seg4) v(preload) v(pg)
.tran 5n 16u

* WAKE-UP
.meas tran t_bias_en_s trig v(en) val={vdd18/2} rise=1 targ v(bias_en) val={vdd18/2} rise=1
.meas tran t_bias_en param='t_bias_en_s*1e6'
.meas tran t_gate_en_s trig v(en) val={vdd18/2} rise=1 targ v(gate_en) val={vdd18/2} rise=1
.meas tran t_gate_en param='t_gate_en_s*1e6'
.meas tran t_boost_off_s trig v(en) val={vdd18/2} rise=1 targ v(boost) val={vdd18/2} fall=1
.meas tran t_boost_off param='t_boost_off_s*1e6'
.meas tran t_pg_s trig v(en) val={vdd18/2} rise=1 targ v(pg) val={vdd18/2} rise=1
.meas tran t_pg param='t_pg_s*1e6'
.meas tran segs_wake find par('(v(seg0)+v(seg1)+v(seg2)+v(seg3)+v(seg4))/vdd18') at=3.5u
.meas tran preload_wake find v(preload) at=2u
.meas tran preload_on find v(preload) at=3.5u

* HAND-OVERS
.meas tran t_light_s trig v(range) val={vdd18/2} fall=1 targ v(range_hi) val={vdd18/2} fall=1
.meas tran t_light param='t_light_s*1e6'
.meas tran segs_light find par('(v(seg0)+v(seg1)+v(seg2)+v(seg3)+v(seg4))/vdd18') at=7.5u
.meas tran t_heavy_s trig v(range) val={vdd18/2} rise=1 targ v(seg4) val={vdd18/2} rise=2
.meas tran t_heavy param='t_heavy_s*1e6'
.meas tran segs_heavy find par('(v(seg0)+v(seg1)+v(seg2)+v(seg3)+v(seg4))/vdd18') at=11u

* POWER GOOD AND SHUTDOWN
.meas tran pg_glitch_min min v(pg) from=11.5u to=12.45u
.meas tran t_pg_fall_s trig v(pgcmp) val={vdd18/2} fall=2 targ v(pg) val={vdd18/2} fall=1
.meas tran t_pg_fall param='t_pg_fall_s*1e6'
.meas tran t_off_s trig v(en) val={vdd18/2} fall=1 targ v(gate_en) val={vdd18/2} fall=1
.meas tran t_off param='t_off_s*1e6'
.meas tran outputs_off max par('v(bias_en)+v(boost)+v(range_hi)+v(gate_en)+v(seg0)+v(seg1)+v(seg2)+v(seg3)+v(seg4)+v(preload)+v(pg)') from=14.52u to=16u

.control
set num_threads=1
.endc

.end
