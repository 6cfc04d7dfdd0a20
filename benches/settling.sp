nerpipe residue settling, each phase against a slow run of the same stage

.include ../cells/nerpipe.spice
.include logic_cosim.spice
.include supplies.spice
.include dut.spice

.param vdd=1.2
.param thalf=50n
.param tstart={4.5*thalf}

* Held pixels, differential
* The first two together put every digit on both sets, so the slow fit sees each.
* The slow run converts +0.237 V third, because a line through two holds leaves no residual.
.param pixel1=0.3311 pixel2=-0.1537 pixel3=0.399 pixel4=0.10015
* Largest steps, converted at speed only and judged against the slow fit
* +0.399 V: a 0.4 V hold step in HP2, then every digit +1
* +0.10015 V: just past +Vref/4, so set B steps from +0.100 V to -0.200 V in HP3.
* Then r2 = +0.6 mV and r7 = +19 mV, so b8 = 1 and set A steps to -0.36 V in HP10.
* Either decision at +Vref/4 leaves the same r2, so r7 stays above zero at every corner.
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
.save v(outp) v(outn) v(vinp_src) v(vinn_src) v(xdut.ph1) v(xdut.ph2) v(xdut.ph1e) v(xdut.ph2e)
+ v(xdut.comp_rst) v(sample) v(hold) v(xdut.a_rp) v(xdut.a_rn) v(xdut.a_rc)
+ v(xdut.b_rp) v(xdut.b_rn) v(xdut.b_rc)

.control
set wr_singlescale
set wr_vecnames

* Run four conversions at speed, then three at a tenth of the speed
tran 0.1n 2.3u uic
let vout = v(outp) - v(outn)
let vin = v(vinp_src) - v(vinn_src)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph1e = v(xdut.ph1e)
let ph2e = v(xdut.ph2e)
let rst = v(xdut.comp_rst)
let a_rp = v(xdut.a_rp)
let a_rn = v(xdut.a_rn)
let a_rc = v(xdut.a_rc)
let b_rp = v(xdut.b_rp)
let b_rn = v(xdut.b_rn)
let b_rc = v(xdut.b_rc)
wrdata settle_fast.txt vout vin ph1 ph2 ph1e ph2e rst sample hold a_rp a_rn a_rc b_rp b_rn b_rc

* Count the fast run, because reset clears the counts
rusage totiter tranpoints accept

alterparam thalf=500n
alterparam pixel3=0.237
reset
tran 5n 17.5u uic
let vout = v(outp) - v(outn)
let vin = v(vinp_src) - v(vinn_src)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph1e = v(xdut.ph1e)
let ph2e = v(xdut.ph2e)
let rst = v(xdut.comp_rst)
let a_rp = v(xdut.a_rp)
let a_rn = v(xdut.a_rn)
let a_rc = v(xdut.a_rc)
let b_rp = v(xdut.b_rp)
let b_rn = v(xdut.b_rn)
let b_rc = v(xdut.b_rc)
wrdata settle_slow.txt vout vin ph1 ph2 ph1e ph2e rst sample hold a_rp a_rn a_rc b_rp b_rn b_rc

* Count the Newton iterations and time points of the slow run
rusage totiter tranpoints accept
.endc

.end
