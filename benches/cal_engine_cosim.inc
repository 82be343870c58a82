.subckt cal_engine_cosim clk rst_n cmp code4 code3 code2 code1 code0 done err cal_en int_rst vdd
+ params: vdd=1.8

* input bridges
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] engine_in
.model engine_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* engine
* Both vectors follow the port order of the module, and code comes MSB first.
* The shim drives every input to 0 before the engine waits on rst_n, so a reset
* held from time zero only takes effect at the first clock edge.
aengine [clk_d rst_n_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d done_d err_d cal_en_d int_rst_d] engine
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_engine.vvp"]

* output bridges
aout [code4_d code3_d code2_d code1_d code0_d done_d err_d cal_en_d int_rst_d]
+ [code4 code3 code2 code1 code0 done err cal_en int_rst] engine_out
.model engine_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends cal_engine_cosim
