* cal_ctrl co-simulated with Icarus Verilog through d_cosim

* Run ngspice in a folder that holds a link named cal_ctrl_cosim to
* build/rtl/cal_ctrl_cosim. ngspice lowers the case of sim_args, so a path
* to the build folder is not safe. The bridges are referenced to ground and
* out_high follows the bench's vdd parameter.

.subckt cal_ctrl_cosim vdd vss clk rst_n dec code0 code1 code2 code3 code4 code5
+ step0 step1 step2 step3 step4 step5 step6 step7 sample_r sample_f strobe cal_en cal_done

ainputs [clk rst_n dec] [d_clk d_rst_n d_dec] cal_ctrl_adc

acore [d_clk d_rst_n d_dec]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_step7 d_step6 d_step5 d_step4 d_step3 d_step2 d_step1 d_step0
+  d_sample_r d_sample_f d_strobe d_cal_en d_cal_done] null cal_ctrl_core

aoutputs [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+ d_step0 d_step1 d_step2 d_step3 d_step4 d_step5 d_step6 d_step7
+ d_sample_r d_sample_f d_strobe d_cal_en d_cal_done]
+ [code0 code1 code2 code3 code4 code5
+ step0 step1 step2 step3 step4 step5 step6 step7
+ sample_r sample_f strobe cal_en cal_done] cal_ctrl_dac

.model cal_ctrl_adc adc_bridge in_low=0.5 in_high=1.0
.model cal_ctrl_core d_cosim simulation="ivlng" sim_args=["cal_ctrl_cosim"]
.model cal_ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.ends cal_ctrl_cosim
