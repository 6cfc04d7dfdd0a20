* nerpipe logic through d_cosim

.subckt logic_cosim clk_logic rst_n dec_a_hi dec_a_lo dec_b_hi dec_b_lo
+ sample hold last clear valid code7 code6 code5 code4 code3 code2 code1 code0

ain [clk_logic rst_n dec_a_hi dec_a_lo dec_b_hi dec_b_lo] [dclk drst dahi dalo dbhi dblo] logic_in
acore [dclk drst dahi dalo dbhi dblo]
+ [dsample dhold dlast dclear dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic_core
aout [dsample dhold dlast dclear dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [sample hold last clear valid code7 code6 code5 code4 code3 code2 code1 code0] logic_out

* Bridge delays stand for the standard cells' own input and clock-to-output delays.
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1n fall_delay=1n
.model logic_core d_cosim simulation="$ROOT/build/cosim/nerpipe_cosim.so"
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

.ends logic_cosim
