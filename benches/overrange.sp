nerpipe recovery from over-range inputs

.include ../cells/nerpipe.spice
.include logic_cosim.spice
.include supplies.spice
.include dut.spice

.param vdd=1.2
.param thalf=50n
.param tstart={8.5*thalf}

* Held pixel +0.42 V, -0.39 V, -0.42 V, +0.39 V
* Each full-scale level follows an over-range one of the other sign, the case
* in which a saturated residue could leave charge for the next hold.
.param t0={tstart-5*thalf}
vinp vinp_src 0 pwl(0 0.81
+ {t0+10*thalf} 0.81 {t0+10*thalf+20n} 0.405
+ {t0+20*thalf} 0.405 {t0+20*thalf+20n} 0.39
+ {t0+30*thalf} 0.39 {t0+30*thalf+20n} 0.795)
vinn vinn_src 0 pwl(0 0.39
+ {t0+10*thalf} 0.39 {t0+10*thalf+20n} 0.795
+ {t0+20*thalf} 0.795 {t0+20*thalf+20n} 0.81
+ {t0+30*thalf} 0.81 {t0+30*thalf+20n} 0.405)
.include initial.spice
.save v(vinp_src) v(vinn_src) v(xdut.a_smp) v(valid)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 2n {tstart+45*thalf} uic

.control
run
let vin = v(vinp_src) - v(vinn_src)
let sample = v(xdut.a_smp)
let valid = v(valid)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata overrange.txt vin sample valid code7 code6 code5 code4 code3 code2 code1 code0
rusage totiter tranpoints accept
* Quit here, because batch mode would otherwise run the whole analysis a second time.
quit
.endc

.end
