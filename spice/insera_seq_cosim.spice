.subckt insera_seq_cosim VDD18 VSS CLK EN RANGE PGCMP SUP_OK BIAS_EN BOOST RANGE_HI GATE_EN SEG0 SEG1 SEG2
+ SEG3 SEG4 PRELOAD PG

* INPUT BUFFERS
xin_clk CLK VSS VSS VDD18 VDD18 clk_in sky130_fd_sc_hd__buf_1
xin_en EN VSS VSS VDD18 VDD18 en_in sky130_fd_sc_hd__buf_1
xin_range RANGE VSS VSS VDD18 VDD18 range_in sky130_fd_sc_hd__buf_1
xin_pgcmp PGCMP VSS VSS VDD18 VDD18 pgcmp_in sky130_fd_sc_hd__buf_1
xin_sup_ok SUP_OK VSS VSS VDD18 VDD18 sup_ok_in sky130_fd_sc_hd__buf_1

* Estimated wire and flop input loads of the buffered inputs
cin_clk clk_in VSS 5f
cin_en en_in VSS 5f
cin_range range_in VSS 3f
cin_pgcmp pgcmp_in VSS 3f
cin_sup_ok sup_ok_in VSS 5f

* SEQUENCER RTL
ain [clk_in en_in range_in pgcmp_in sup_ok_in] [clk_d en_d range_d pgcmp_d sup_ok_d] seq_adc
.model seq_adc adc_bridge in_low=0.6 in_high=1.2 rise_delay=0.1n fall_delay=0.1n

* $ROOT is replaced by signoff, which also links the image into the run folder because ngspice
* lowers the case of sim_args. The delay stands for a flop's clock-to-output time.
asequencer [clk_d en_d range_d pgcmp_d sup_ok_d]
+ [bias_d boost_d range_hi_d gate_en_d seg0_d seg1_d seg2_d seg3_d seg4_d preload_d pg_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/insera_seq.vvp"] delay=0.3n

aout [bias_d boost_d range_hi_d gate_en_d seg0_d seg1_d seg2_d seg3_d seg4_d preload_d pg_d]
+ [bias_out boost_out range_hi_out gate_en_out seg0_out seg1_out seg2_out seg3_out seg4_out preload_out pg_out] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd18} out_undef={vdd18/2} t_rise=0.2n t_fall=0.2n

* OUTPUT BUFFERS
xout_bias bias_out VSS VSS VDD18 VDD18 BIAS_EN sky130_fd_sc_hd__buf_2
xout_boost boost_out VSS VSS VDD18 VDD18 BOOST sky130_fd_sc_hd__buf_2
xout_range_hi range_hi_out VSS VSS VDD18 VDD18 RANGE_HI sky130_fd_sc_hd__buf_2
xout_gate_en gate_en_out VSS VSS VDD18 VDD18 GATE_EN sky130_fd_sc_hd__buf_2
xout_seg0 seg0_out VSS VSS VDD18 VDD18 SEG0 sky130_fd_sc_hd__buf_2
xout_seg1 seg1_out VSS VSS VDD18 VDD18 SEG1 sky130_fd_sc_hd__buf_2
xout_seg2 seg2_out VSS VSS VDD18 VDD18 SEG2 sky130_fd_sc_hd__buf_2
xout_seg3 seg3_out VSS VSS VDD18 VDD18 SEG3 sky130_fd_sc_hd__buf_2
xout_seg4 seg4_out VSS VSS VDD18 VDD18 SEG4 sky130_fd_sc_hd__buf_2
xout_preload preload_out VSS VSS VDD18 VDD18 PRELOAD sky130_fd_sc_hd__buf_2
xout_pg pg_out VSS VSS VDD18 VDD18 PG sky130_fd_sc_hd__buf_2

.ends
