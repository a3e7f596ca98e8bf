* Insera: analog core and wake-up sequencer.

.subckt insera_ldo VIN VSS VOUT VREF VDD18 EN RANGE CLK PG
xcore VIN VSS VOUT VREF VDD18 BIAS_EN BOOST RANGE_HI GATE_EN SEG0 SEG1 SEG2 SEG3 SEG4 PRELOAD PGCMP SUP_OK
+ insera_core
xseq VDD18 VSS CLK EN RANGE PGCMP SUP_OK BIAS_EN BOOST RANGE_HI GATE_EN SEG0 SEG1 SEG2 SEG3 SEG4 PRELOAD PG
+ insera_seq_cosim
.ends insera_ldo
