.subckt sar_logic clk rst_n cmp code0 code1 code2 code3 code4 strobe ramp_rst plate_rst hold tune_en done vdd vss

* INPUT BRIDGES
* Both thresholds sit at vdd/2. An adc_bridge gives an unknown between them, and Icarus
* counts 0-to-x and x-to-1 on clk as two rising edges.
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] sar_logic_in
.model sar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* TUNING LOGIC
* ngspice lowercases sim_args and expands no variable there. signoff replaces $ROOT in a
* deck's text, and a deck written by a bench script or by hand needs a link named $root to
* the project root in its run folder. The kit's sg13g2_buf_2 is supplied by the deck.
asar [clk_d rst_n_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d strobe_d ramp_rst_d plate_rst_d hold_d tune_en_d done_d] sar_logic_rtl
.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tune_sar.vvp"] delay=0.1n

* OUTPUT BRIDGES
aout [code0_d code1_d code2_d code3_d code4_d strobe_d ramp_rst_d plate_rst_d hold_d tune_en_d done_d]
+ [code0_a code1_a code2_a code3_a code4_a strobe_a ramp_rst_a plate_rst_a hold_a tune_en_a done_a] sar_logic_out
.model sar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

* OUTPUT BUFFERS
xcode0 code0 code0_a vdd vss sg13g2_buf_2
xcode1 code1 code1_a vdd vss sg13g2_buf_2
xcode2 code2 code2_a vdd vss sg13g2_buf_2
xcode3 code3 code3_a vdd vss sg13g2_buf_2
xcode4 code4 code4_a vdd vss sg13g2_buf_2
xstrobe strobe strobe_a vdd vss sg13g2_buf_2
xramp_rst ramp_rst ramp_rst_a vdd vss sg13g2_buf_2
xplate_rst plate_rst plate_rst_a vdd vss sg13g2_buf_2
xhold hold hold_a vdd vss sg13g2_buf_2
xtune_en tune_en tune_en_a vdd vss sg13g2_buf_2
xdone done done_a vdd vss sg13g2_buf_2
.ends sar_logic
