* SEQUENCER MODELS
* Every XSPICE delay is set here, because the bridges and d_cosim default to 1 ns.
* ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are present;
* the benches that need no such cut include step_estimate.spi.
.model ctrl_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
.model ctrl_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f
+ t_rise=100p t_fall=100p
.model ctrl_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/zarva_ladder_ctrl_cosim.vvp"]

* INPUT BRIDGES
* The ivlng shim maps the first element of a vector list to the most significant bit.
actrl_in [bias_ok vdd_ok code7 code6 code5 code4 code3 code2 code1 code0 pd rst_n clk]
+ [ctrl_bias_ok ctrl_vdd_ok ctrl_code7 ctrl_code6 ctrl_code5 ctrl_code4 ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0
+ ctrl_pd ctrl_rst_n ctrl_clk] ctrl_adc

* SEQUENCER
actrl [ctrl_bias_ok ctrl_vdd_ok ctrl_code7 ctrl_code6 ctrl_code5 ctrl_code4 ctrl_code3 ctrl_code2 ctrl_code1 ctrl_code0
+ ctrl_pd ctrl_rst_n ctrl_clk]
+ [ctrl_boost ctrl_ready ctrl_b4 ctrl_b3 ctrl_b2 ctrl_b1 ctrl_b0
+ ctrl_s6 ctrl_s5 ctrl_s4 ctrl_s3 ctrl_s2 ctrl_s1 ctrl_s0 ctrl_pre ctrl_en] ctrl_vvp

* OUTPUT BRIDGES
actrl_out [ctrl_en ctrl_pre ctrl_boost ctrl_s0 ctrl_s1 ctrl_s2 ctrl_s3 ctrl_s4 ctrl_s5 ctrl_s6
+ ctrl_b0 ctrl_b1 ctrl_b2 ctrl_b3 ctrl_b4 ctrl_ready]
+ [en_l pre_l boost_l s0 s1 s2 s3 s4 s5 s6 b0 b1 b2 b3 b4 ready] ctrl_dac

* SOURCE IMPEDANCE
ren_q en_l en_q 1k
rpre_q pre_l pre_q 1k
rboost_q boost_l boost_q 1k
rs0_q s0 s0_q 1k
rs1_q s1 s1_q 1k
rs2_q s2 s2_q 1k
rs3_q s3 s3_q 1k
rs4_q s4 s4_q 1k
rs5_q s5 s5_q 1k
rs6_q s6 s6_q 1k
rb0_q b0 b0_q 1k
rb1_q b1 b1_q 1k
rb2_q b2 b2_q 1k
rb3_q b3 b3_q 1k
rb4_q b4 b4_q 1k
rready_q ready ready_q 1k
