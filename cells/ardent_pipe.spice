* ardent_pipe: the converter with its output logic
.subckt ardent_pipe vinp vinn vrefp vrefn clk rst_n test_mode
+ force5 force4 force3 force2 force1 force0
+ trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 vdd vss

Xcore vinp vinn vrefp vrefn clk rst_n test_mode force5 force4 force3 force2 force1 force0
+ done rst_sync_n rpar r5 r4 r3 r2 r1 r0 b5 b4 b3 b2 b1 b0 vdd vss ardent_core

* output logic in d_cosim
* The model ardent_output_logic is defined by the testbench, which knows where the built library is.
* The logic takes its reset from clock_gen's synchroniser, never from rst_n, so both sides leave
* reset on the same falling clk edge.
Alogic_in [clk rst_sync_n done rpar r5 r4 r3 r2 r1 r0 b5 b4 b3 b2 b1 b0 test_mode
+ trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0]
+ [d_clk d_rst_sync_n d_done d_par d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_tm
+ d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] ardent_logic_in
Alogic [d_clk d_rst_sync_n d_done d_par d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_tm
+ d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+ d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] ardent_output_logic
Alogic_out [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+ d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0] ardent_logic_out
.model ardent_logic_in adc_bridge (in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
.model ardent_logic_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p)
.ends ardent_pipe
