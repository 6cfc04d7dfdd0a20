nerpipe switch order at the gates inside the stage core

.include ../cells/nerpipe.spice
.include logic_cosim.spice
.include supplies.spice
.include dut.spice

.param vdd=1.2
.param thalf=50n
.param tstart={4.5*thalf}

* Held pixels, differential, those of the settling bench
.param pixel1=0.3311 pixel2=-0.1537 pixel3=0.399 pixel4=0.10015
.param t0={tstart-5*thalf}
vinp vinp_src 0 pwl(0 {0.6+pixel1/2}
+ {t0+10*thalf} {0.6+pixel1/2} {t0+10*thalf+20n} {0.6+pixel2/2}
+ {t0+20*thalf} {0.6+pixel2/2} {t0+20*thalf+20n} {0.6+pixel3/2}
+ {t0+30*thalf} {0.6+pixel3/2} {t0+30*thalf+20n} {0.6+pixel4/2})
vinn vinn_src 0 pwl(0 {0.6-pixel1/2}
+ {t0+10*thalf} {0.6-pixel1/2} {t0+10*thalf+20n} {0.6-pixel2/2}
+ {t0+20*thalf} {0.6-pixel2/2} {t0+20*thalf+20n} {0.6-pixel3/2}
+ {t0+30*thalf} {0.6-pixel3/2} {t0+30*thalf+20n} {0.6-pixel4/2})
.include initial.spice
* Save the early phases and every switch gate inside the stage core
.save v(xdut.ph1e) v(xdut.ph2e) v(vdd) v(xdut.xstage.xcore.a_cfo_bar) v(xdut.xstage.xcore.a_cfo_buf)
+ v(xdut.xstage.xcore.a_cso_bar) v(xdut.xstage.xcore.a_cso_buf) v(xdut.a_rc)
+ v(xdut.xstage.xcore.a_rc_bar) v(xdut.a_rn) v(xdut.xstage.xcore.a_rn_bar)
+ v(xdut.a_rp) v(xdut.xstage.xcore.a_rp_bar) v(xdut.xstage.xcore.a_smp_bar)
+ v(xdut.xstage.xcore.a_smp_buf) v(xdut.xstage.xcore.b_cfo_bar) v(xdut.xstage.xcore.b_cfo_buf)
+ v(xdut.xstage.xcore.b_clr_bar) v(xdut.xstage.xcore.b_clr_buf) v(xdut.xstage.xcore.b_cso_bar)
+ v(xdut.xstage.xcore.b_cso_buf) v(xdut.b_rc) v(xdut.xstage.xcore.b_rc_bar)
+ v(xdut.b_rn) v(xdut.xstage.xcore.b_rn_bar) v(xdut.b_rp)
+ v(xdut.xstage.xcore.b_rp_bar) v(xdut.xstage.xop.ph1b) v(xdut.xstage.xop.ph2b)
+ v(xdut.ph1) v(xdut.xstage.xcore.ph1_bar) v(xdut.xstage.xcore.ph1e_bar)
+ v(xdut.xstage.xcore.ph1e_buf) v(xdut.ph2) v(xdut.xstage.xcore.ph2_bar)
+ v(xdut.xstage.xcore.ph2e_bar) v(xdut.xstage.xcore.ph2e_buf)

.control
set wr_singlescale
set wr_vecnames

* Run 26 half-phases at speed, two conversions and a half
tran 0.1n 1.3u uic

* Write every gate
let ph1e = v(xdut.ph1e)
let ph2e = v(xdut.ph2e)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let a_rp = v(xdut.a_rp)
let a_rc = v(xdut.a_rc)
let a_rn = v(xdut.a_rn)
let b_rp = v(xdut.b_rp)
let b_rc = v(xdut.b_rc)
let b_rn = v(xdut.b_rn)
let vdd = v(vdd)
let a_cfo_bar = v(xdut.xstage.xcore.a_cfo_bar)
let a_cfo_buf = v(xdut.xstage.xcore.a_cfo_buf)
let a_cso_bar = v(xdut.xstage.xcore.a_cso_bar)
let a_cso_buf = v(xdut.xstage.xcore.a_cso_buf)
let a_rc_bar = v(xdut.xstage.xcore.a_rc_bar)
let a_rn_bar = v(xdut.xstage.xcore.a_rn_bar)
let a_rp_bar = v(xdut.xstage.xcore.a_rp_bar)
let a_smp_bar = v(xdut.xstage.xcore.a_smp_bar)
let a_smp_buf = v(xdut.xstage.xcore.a_smp_buf)
let b_cfo_bar = v(xdut.xstage.xcore.b_cfo_bar)
let b_cfo_buf = v(xdut.xstage.xcore.b_cfo_buf)
let b_clr_bar = v(xdut.xstage.xcore.b_clr_bar)
let b_clr_buf = v(xdut.xstage.xcore.b_clr_buf)
let b_cso_bar = v(xdut.xstage.xcore.b_cso_bar)
let b_cso_buf = v(xdut.xstage.xcore.b_cso_buf)
let b_rc_bar = v(xdut.xstage.xcore.b_rc_bar)
let b_rn_bar = v(xdut.xstage.xcore.b_rn_bar)
let b_rp_bar = v(xdut.xstage.xcore.b_rp_bar)
let op_ph1b = v(xdut.xstage.xop.ph1b)
let op_ph2b = v(xdut.xstage.xop.ph2b)
let ph1_bar = v(xdut.xstage.xcore.ph1_bar)
let ph1e_bar = v(xdut.xstage.xcore.ph1e_bar)
let ph1e_buf = v(xdut.xstage.xcore.ph1e_buf)
let ph2_bar = v(xdut.xstage.xcore.ph2_bar)
let ph2e_bar = v(xdut.xstage.xcore.ph2e_bar)
let ph2e_buf = v(xdut.xstage.xcore.ph2e_buf)
wrdata gates.txt vdd ph1e ph2e a_cfo_bar a_cfo_buf a_cso_bar a_cso_buf a_rc a_rc_bar a_rn a_rn_bar a_rp a_rp_bar a_smp_bar a_smp_buf b_cfo_bar b_cfo_buf b_clr_bar b_clr_buf b_cso_bar b_cso_buf b_rc b_rc_bar b_rn b_rn_bar b_rp b_rp_bar op_ph1b op_ph2b ph1 ph1_bar ph1e_bar ph1e_buf ph2 ph2_bar ph2e_bar ph2e_buf


* Count the Newton iterations and time points
rusage totiter tranpoints accept
.endc

.end
