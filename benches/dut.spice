* nerpipe converter with its logic

* Held pixel through 2 kOhm a side
rinp vinp_src vinp 2k
rinn vinn_src vinn 2k

* Converter and its logic
xdut vinp vinn vrefp vrefn vcm ibias clk sample hold last clear
+ clk_logic dec_a_hi dec_a_lo dec_b_hi dec_b_lo outp outn vdd 0 nerpipe
xlogic clk_logic rst_n dec_a_hi dec_a_lo dec_b_hi dec_b_lo
+ sample hold last clear valid code7 code6 code5 code4 code3 code2 code1 code0 logic_cosim
cwvalid valid 0 10f

* Load the outputs to the logic with its input pins and wiring
* Without this load the decision nets switch in picoseconds into the bridges,
* and ngspice stopped with "timestep too small" at comparator decisions.
cwclk clk_logic 0 10f
cwdahi dec_a_hi 0 15f
cwdalo dec_a_lo 0 15f
cwdbhi dec_b_hi 0 15f
cwdblo dec_b_lo 0 15f
