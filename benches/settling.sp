nerpipe residue settling, each phase against a slow run of the same stage

.include ../cells/nerpipe.spice
.include logic_cosim.spice
.include supplies.spice
.include dut.spice

.param vdd=1.2
.param thalf=50n
.param tstart={4.5*thalf}

* Held pixel +0.3311 V, then -0.1537 V, then +0.237 V
* The first two together put every digit on both sets, so the slow fit sees each.
* The slow run converts the third as well, because a line through two holds leaves no residual.
.param t0={tstart-5*thalf}
vinp vinp_src 0 pwl(0 0.76555
+ {t0+10*thalf} 0.76555 {t0+10*thalf+20n} 0.52315
+ {t0+20*thalf} 0.52315 {t0+20*thalf+20n} 0.7185)
vinn vinn_src 0 pwl(0 0.43445
+ {t0+10*thalf} 0.43445 {t0+10*thalf+20n} 0.67685
+ {t0+20*thalf} 0.67685 {t0+20*thalf+20n} 0.4815)
.include initial.spice
.save v(outp) v(outn) v(vinp_src) v(vinn_src) v(xdut.ph1) v(xdut.ph2) v(xdut.ph1e) v(xdut.ph2e)
+ v(xdut.comp_rst) v(sample) v(hold) v(xdut.a_rp) v(xdut.a_rn) v(xdut.a_rc)
+ v(xdut.b_rp) v(xdut.b_rn) v(xdut.b_rc)

.control
set wr_singlescale
set wr_vecnames

* Run two conversions at speed, then three at a tenth of the speed
tran 0.1n 1.3u uic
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

alterparam thalf=500n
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

* Count the Newton iterations and time points of both runs
rusage totiter tranpoints accept
.endc

.end
