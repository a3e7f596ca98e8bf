Insera pgcomp_start: power-good comparator output while its bias starts, output still low
.include $ROOT/benches/lib/fixture.spice

xvin vin 0 bootstrap
vdd18 vdd18 0 {vdd18}
xref vref 0 reference

* CONTROLS
* The sequencer raises bias_en, boost and range_hi together on the third tick after EN.
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd18})
ren en_src en 1k
xls_bias vdd18 vin 0 en bias_en 0 insera_lsup
xls_boost vdd18 vin 0 en boost 0 insera_lsup
xls_range vdd18 vin 0 en range_hi 0 insera_lsup

* BIAS AND ITS OTHER LOADS
* Diodes as the amplifier's tail and sink mirrors and the follower's mirror present them. No sense
* current flows before the pass device turns on.
xbias vin 0 bias_en range_hi boost isns itail isink ifol icmp vcasn vcasp insera_bias
xtail itail itail vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink isink isink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=10 nf=8 ad=11.6 as=13.05 pd=83.6 ps=94.05
xfol ifol ifol vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
cvcasn vcasn 0 100f
cvcasp vcasp vin 100f

* COMPARATOR
* The output at 0 V holds both taps at VSS, as at the start of a wake-up.
rtop vout_low pgt 780k
rbot pgt 0 420k
rtop_h vout_low pgh 790k
rbot_h pgh 0 410k
vout vout_low 0 0
xcmp vin 0 vref pgt pgh icmp vout_low pgcmp_h vin insera_pgcomp
xls_pg vin vdd18 0 pgcmp_h pgcmp insera_lsdn
cpg pgcmp 0 10f

.control
set num_threads=1
save v(pgcmp) v(pgcmp_h) v(vin)
tran 5n 4u
meas tran pg_peak max v(pgcmp) from=1u to=4u
meas tran ph_peak max v(pgcmp_h) from=1u to=4u
let peak_mv = 1000 * pg_peak
let peak_h = ph_peak
echo "pgcmp_start_peak_mv = $&peak_mv"
echo "pgcmp_h_start_peak = $&peak_h"
.endc
.end
