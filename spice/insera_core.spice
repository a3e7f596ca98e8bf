* Insera analog core: regulator, supervisor, power-good comparator and the level shifters.
* Controls arrive in the 1.8 V domain; every shifted control is active high and safe when low.

.subckt insera_core VIN VSS VOUT VREF VDD18 BIAS_EN BOOST RANGE_HI GATE_EN
+ SEG0 SEG1 SEG2 SEG3 SEG4 PRELOAD PGCMP SUP_OK
xreg VIN VSS VOUT VREF PGATE PGATE PGT ICMP BIAS_EN_H BOOST_H RANGE_HI_H GATE_EN_H
+ SEG0_H SEG1_H SEG2_H SEG3_H SEG4_H PRELOAD_H PGH insera_reg
xcmp VIN VSS VREF PGT PGH ICMP VOUT PGCMP_H BIAS_EN_H insera_pgcomp
xsup VIN VSS VREF VDD18 BIAS_EN_H SUP_OK_H HOLD insera_sup

* UP SHIFTERS
* HOLD from the supervisor forces each of them low while VDD18 is short.
xls_bias VDD18 VIN VSS BIAS_EN BIAS_EN_H HOLD insera_lsup
xls_boost VDD18 VIN VSS BOOST BOOST_H HOLD insera_lsup
xls_range VDD18 VIN VSS RANGE_HI RANGE_HI_H HOLD insera_lsup
xls_gate VDD18 VIN VSS GATE_EN GATE_EN_H HOLD insera_lsup
xls_seg0 VDD18 VIN VSS SEG0 SEG0_H HOLD insera_lsup
xls_seg1 VDD18 VIN VSS SEG1 SEG1_H HOLD insera_lsup
xls_seg2 VDD18 VIN VSS SEG2 SEG2_H HOLD insera_lsup
xls_seg3 VDD18 VIN VSS SEG3 SEG3_H HOLD insera_lsup
xls_seg4 VDD18 VIN VSS SEG4 SEG4_H HOLD insera_lsup
xls_preload VDD18 VIN VSS PRELOAD PRELOAD_H HOLD insera_lsup

* DOWN SHIFTERS
xls_pg VIN VDD18 VSS PGCMP_H PGCMP insera_lsdn
xls_sup VIN VDD18 VSS SUP_OK_H SUP_OK insera_lsdn
.ends insera_core
