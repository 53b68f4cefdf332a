* sequencer in d_cosim, 8-cycle reset hold, outputs through the standard cells' 1 kohm
aseqin [rst_n_s en_s clk450_s] [seq_rst_n seq_en seq_clk] seqadc
aseq [seq_rst_n seq_en seq_clk] [seq_div seq_clk_en seq_pre seq_tap] seqlogic
aseqout [seq_div seq_clk_en seq_pre seq_tap] [div_d clk_en_d pre_d tap_d] seqdac
rdiv div_d div_en 1k
rclk clk_en_d clk_en 1k
rpre pre_d pre_en 1k
rtap tap_d tap_en 1k
.model seqadc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seqlogic d_cosim simulation="$ROOT/build/bench/seq_cosim.so" delay=50p
.model seqdac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
