* nerpipe bench supplies and clock

* Supply, references and bias through their source impedances
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdecap vdd 0 200p
vrefpsrc vrefp_src 0 0.8
rrefp vrefp_src vrefp 20
crefp vrefp 0 100p
vrefnsrc vrefn_src 0 0.4
rrefn vrefn_src vrefn 20
crefn vrefn 0 100p
vcmsrc vcm_src 0 0.6
rcm vcm_src vcm 20
ccm vcm 0 100p
ibias vdd ibias 10u
rbias vdd ibias 10meg

* Clock through 50 Ohm with 0.2 ns edges, first rising edge at thalf/2
vclk clk_src 0 pulse(0 {vdd} {thalf/2} 0.2n 0.2n {thalf-0.2n} {2*thalf})
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {tstart-5n} 0 {tstart-4.8n} {vdd})
