clockgen timing
.option method=gear reltol=1e-4

* Supply each block apart, to read its power
Vddc vddc 0 {vdd}
Vddr vddr 0 {vdd}
Vddk vddk 0 {vdd}
Vrefp vrefp 0 0.8
Vrefn vrefn 0 0.4
Vcm vcm 0 0.6

* Drive the bench clock, 10 MHz, rising at 20 ns
Vclk clk_in 0 pulse(0 {vdd} 20n 0.2n 0.2n 49.8n 100n)
Rclk clk_in clk 50

* Change the logic levels 7 ns after the clock edges
Vsmp smp_in 0 pwl(0 0 227n 0 227.2n {vdd} 327n {vdd} 327.2n 0)
Vhld hld_in 0 pwl(0 0 277n 0 277.2n {vdd} 377n {vdd} 377.2n 0)
Vclr clr_in 0 pwl(0 0 377n 0 377.2n {vdd} 477n {vdd} 477.2n 0)
Vlst lst_in 0 {vdd}
Rsmp smp_in sample 200
Rhld hld_in hold 200
Rclr clr_in clear 200
Rlst lst_in last 200

Xdut clk sample hold last clear ph1 ph2 ph1e ph2e a_smp a_cso a_cfo b_cso b_cfo b_clr comp_rst comp_last clk_logic vddc 0 clockgen
* comp_last is loaded only; comp_hi takes last straight, so that it always decides at 1 mV
Cwlast comp_last 0 20f

* Place both comparators, with inputs flipped 20 ns before each edge
* Note that comp_hi makes its last decision at 1 mV, the slowest case.
Vhp hp_in 0 pulse(0.5995 0.6005 0 0.2n 0.2n 49.8n 100n)
Vhn hn_in 0 pulse(0.6005 0.5995 0 0.2n 0.2n 49.8n 100n)
Vlp lp_in 0 pulse(0.535 0.665 0 0.2n 0.2n 49.8n 100n)
Vln ln_in 0 pulse(0.665 0.535 0 0.2n 0.2n 49.8n 100n)
Rhp hp_in hp 1k
Rhn hn_in hn 1k
Rlp lp_in lp 1k
Rln ln_in ln 1k
Xhi hp hn vrefp vrefn vcm last comp_rst dec_hi dec_hi_b vddk 0 comparator
Xlo lp ln vrefn vrefp vcm 0 comp_rst dec_lo dec_lo_b vddk 0 comparator

Xsel dec_hi dec_lo ph1 ph2 sample hold a_rp a_rc a_rn b_rp b_rc b_rn dec_a_hi dec_a_lo dec_b_hi dec_b_lo vddr 0 refsel

* Load the phases and controls with sccore switch drivers, 10 fF of gate and
* 20 fF of wire each. ph1 and ph2 also carry the summing-switch NMOS gates,
* 15 fF, which their one-stage drivers leave on the phase, and the opamp CMFB
* drivers, 10 fF.
Cwph1 ph1 0 55f
Cwph2 ph2 0 55f
Cwph1e ph1e 0 30f
Cwph2e ph2e 0 30f
Cwasmp a_smp 0 30f
Cwacso a_cso 0 30f
Cwacfo a_cfo 0 30f
Cwbcso b_cso 0 30f
Cwbcfo b_cfo 0 30f
Cwbclr b_clr 0 30f
* Load comp_rst with 20 fF of wire, clk_logic with 10 fF of logic, and each
* select with two reference-switch NMOS gates, its driver and 15 fF of wire
Cwrst comp_rst 0 20f
Cwlogic clk_logic 0 10f
Cwarp a_rp 0 45f
Cwarc a_rc 0 45f
Cwarn a_rn 0 45f
Cwbrp b_rp 0 45f
Cwbrc b_rc 0 45f
Cwbrn b_rn 0 45f
Cwdahi dec_a_hi 0 15f
Cwdalo dec_a_lo 0 15f
Cwdbhi dec_b_hi 0 15f
Cwdblo dec_b_lo 0 15f
Cwdhb dec_hi_b 0 5f
Cwdlb dec_lo_b 0 5f

* Start the held latches in one state, because the operating point otherwise
* hunts between their two states and failed at ss_cold
.nodeset v(dec_hi)=0 v(dec_hi_b)={vdd} v(dec_lo)=0 v(dec_lo_b)={vdd}
.nodeset v(xsel.qa_hi)=0 v(xsel.qa_hi_b)={vdd} v(xsel.qa_lo)=0 v(xsel.qa_lo_b)={vdd}

.tran 20p 440n

* Find the clock edges
.meas tran t_r when v(clk)=0.6 rise=3
.meas tran t_f when v(clk)=0.6 fall=3
.meas tran t_r2 when v(clk)=0.6 rise=4
.meas tran t_f2 when v(clk)=0.6 fall=4
.meas tran t_r3 when v(clk)=0.6 rise=5

* Time the events of the rising edge
.meas tran r_rst_on when v(comp_rst)={vdd/2} rise=1 td=215n
.meas tran r_rst_off when v(comp_rst)={vdd/2} fall=1 td=215n
.meas tran r_dec_hi when v(dec_hi)={vdd/2} rise=1 td=215n
.meas tran r_dec_lo when v(dec_lo)={vdd/2} rise=1 td=215n
.meas tran r_logic when v(clk_logic)={vdd/2} rise=1 td=215n
.meas tran r_early when v(ph2e)={vdd/2} fall=1 td=215n
.meas tran r_main when v(ph2)={vdd/2} fall=1 td=215n
.meas tran r_ph1 when v(ph1)={vdd/2} rise=1 td=215n
.meas tran r_ph1e when v(ph1e)={vdd/2} rise=1 td=215n

* Time the events of the falling edge
.meas tran f_rst_on when v(comp_rst)={vdd/2} rise=1 td=265n
.meas tran f_rst_off when v(comp_rst)={vdd/2} fall=1 td=265n
.meas tran f_dec_hi when v(dec_hi)={vdd/2} fall=1 td=265n
.meas tran f_dec_lo when v(dec_lo)={vdd/2} fall=1 td=265n
.meas tran f_logic when v(clk_logic)={vdd/2} fall=1 td=265n
.meas tran f_early when v(ph1e)={vdd/2} fall=1 td=265n
.meas tran f_main when v(ph1)={vdd/2} fall=1 td=265n
.meas tran f_ph2 when v(ph2)={vdd/2} rise=1 td=265n
.meas tran f_ph2e when v(ph2e)={vdd/2} rise=1 td=265n

* Time the phases of later edges, where other controls fall
.meas tran r2_early when v(ph2e)={vdd/2} fall=1 td=315n
.meas tran r2_main when v(ph2)={vdd/2} fall=1 td=315n
.meas tran f2_early when v(ph1e)={vdd/2} fall=1 td=365n
.meas tran f2_main when v(ph1)={vdd/2} fall=1 td=365n
.meas tran r3_early when v(ph2e)={vdd/2} fall=1 td=415n
.meas tran r3_main when v(ph2)={vdd/2} fall=1 td=415n

* Time the control edges
.meas tran c_bcso_r when v(b_cso)={vdd/2} fall=1 td=215n
.meas tran c_bcfo_r when v(b_cfo)={vdd/2} fall=1 td=215n
.meas tran c_acfo_r when v(a_cfo)={vdd/2} fall=1 td=215n
.meas tran c_arn_r when v(a_rn)={vdd/2} fall=1 td=215n
.meas tran c_asmp_on when v(a_smp)={vdd/2} rise=1 td=215n
.meas tran c_bcfo_on when v(b_cfo)={vdd/2} rise=1 td=215n
.meas tran c_asmp_f when v(a_smp)={vdd/2} fall=1 td=265n
.meas tran c_brc_f when v(b_rc)={vdd/2} fall=1 td=265n
.meas tran c_bcfo_f when v(b_cfo)={vdd/2} fall=1 td=265n
.meas tran c_acso_on when v(a_cso)={vdd/2} rise=1 td=265n
.meas tran c_acso_r2 when v(a_cso)={vdd/2} fall=1 td=315n
.meas tran c_acfo_r2 when v(a_cfo)={vdd/2} fall=1 td=315n
.meas tran c_bcso_r2 when v(b_cso)={vdd/2} fall=1 td=315n
.meas tran c_acso_f2 when v(a_cso)={vdd/2} fall=1 td=365n
.meas tran c_acfo_f2 when v(a_cfo)={vdd/2} fall=1 td=365n
.meas tran c_brp_f2 when v(b_rp)={vdd/2} fall=1 td=365n
.meas tran c_bclr_r3 when v(b_clr)={vdd/2} fall=1 td=415n

* Print the event times after the clock edge
.meas tran rise_rst_on_ns param='1e9*(r_rst_on-t_r)'
.meas tran rise_rst_off_ns param='1e9*(r_rst_off-t_r)'
.meas tran rise_decision_ns param='1e9*(max(r_dec_hi,r_dec_lo)-t_r)'
.meas tran rise_logic_ns param='1e9*(r_logic-t_r)'
.meas tran rise_early_ns param='1e9*(r_early-t_r)'
.meas tran rise_main_ns param='1e9*(r_main-t_r)'
.meas tran rise_other_ns param='1e9*(min(r_ph1,r_ph1e)-t_r)'
.meas tran fall_rst_on_ns param='1e9*(f_rst_on-t_f)'
.meas tran fall_rst_off_ns param='1e9*(f_rst_off-t_f)'
.meas tran fall_decision_ns param='1e9*(max(f_dec_hi,f_dec_lo)-t_f)'
.meas tran fall_logic_ns param='1e9*(f_logic-t_f)'
.meas tran fall_early_ns param='1e9*(f_early-t_f)'
.meas tran fall_main_ns param='1e9*(f_main-t_f)'
.meas tran fall_other_ns param='1e9*(min(f_ph2,f_ph2e)-t_f)'

* Print the margins that the limits bound
.meas tran rst_width_ns param='1e9*min(r_rst_off-r_rst_on,f_rst_off-f_rst_on)'
.meas tran decision_to_early_ns param='1e9*min(r_early-max(r_dec_hi,r_dec_lo),f_early-max(f_dec_hi,f_dec_lo))'
.meas tran decision_to_logic_ns param='1e9*min(r_logic-max(r_dec_hi,r_dec_lo),f_logic-max(f_dec_hi,f_dec_lo))'
.meas tran logic_to_early_ns param='1e9*min(r_early-r_logic,f_early-f_logic)'
.meas tran early_min_ns param='1e9*min(r_early-t_r,f_early-t_f)'
.meas tran early_max_ns param='1e9*max(r_early-t_r,f_early-t_f)'
.meas tran early_to_main_ns param='1e9*min(min(r_main-r_early,f_main-f_early),min(min(r2_main-r2_early,f2_main-f2_early),r3_main-r3_early))'
.meas tran nonoverlap_ns param='1e9*min(min(r_ph1-r_main,r_ph1e-r_main),min(f_ph2-f_main,f_ph2e-f_main))'

* Check that the controls fall after the early phase and close to the main one
.meas tran ctl_r param='min(min(c_bcso_r,c_bcfo_r),min(c_acfo_r,c_arn_r))-r_early'
.meas tran ctl_f param='min(min(c_asmp_f,c_brc_f),c_bcfo_f)-f_early'
.meas tran ctl_r2 param='min(min(c_acso_r2,c_acfo_r2),c_bcso_r2)-r2_early'
.meas tran ctl_f2 param='min(min(c_acso_f2,c_acfo_f2),c_brp_f2)-f2_early'
.meas tran ctl_r3 param='c_bclr_r3-r3_early'
.meas tran control_after_early_ns param='1e9*min(min(min(ctl_r,ctl_f),min(ctl_r2,ctl_f2)),ctl_r3)'
.meas tran lag_r param='max(max(c_bcso_r,c_bcfo_r),c_acfo_r)-r_main'
.meas tran lag_f param='max(c_asmp_f,c_bcfo_f)-f_main'
.meas tran lag_r2 param='max(max(c_acso_r2,c_acfo_r2),c_bcso_r2)-r2_main'
.meas tran lag_f2 param='max(c_acso_f2,c_acfo_f2)-f2_main'
.meas tran lag_on param='max(max(c_asmp_on,c_bcfo_on)-r_ph1,c_acso_on-f_ph2)'
.meas tran control_lag_ns param='1e9*max(max(max(lag_r,lag_f),max(lag_r2,lag_f2)),max(lag_on,c_bclr_r3-r3_main))'
.meas tran select_lag_ns param='1e9*max(max(c_arn_r-r_main,c_brc_f-f_main),c_brp_f2-f2_main)'

* Measure the power over two clock periods
.meas tran ic avg i(Vddc) from=220n to=420n
.meas tran ir avg i(Vddr) from=220n to=420n
.meas tran ik avg i(Vddk) from=220n to=420n
.meas tran clockgen_uw param='-1e6*ic*vdd'
.meas tran refsel_uw param='-1e6*ir*vdd'
.meas tran comparators_uw param='-1e6*ik*vdd'
.end
