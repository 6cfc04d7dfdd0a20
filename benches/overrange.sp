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

* Start the CMFB and the capacitor sets near their settled levels, as the other converter decks do
.ic v(xdut.xstage.xop.cmfb)=0.33 v(xdut.xstage.xop.cmref)=0.33
+ v(xdut.xstage.xop.r1c)=0.33 v(xdut.xstage.xop.r2c)=0.33
+ v(xdut.xstage.xop.r1p)=0.6 v(xdut.xstage.xop.r1n)=0.6
+ v(xdut.xstage.xop.r2p)=0.6 v(xdut.xstage.xop.r2n)=0.6
+ v(xdut.xstage.xop.x1p)=0.69 v(xdut.xstage.xop.x1n)=0.69
+ v(outp)=0.6 v(outn)=0.6 v(xdut.xstage.sump)=0.6 v(xdut.xstage.sumn)=0.6

* Converge each point to 1e-4 with a tighter truncation estimate than the other
* converter decks (xtrtol 3), because at ss_cold this deck stopped with "timestep
* too small" 2.3 ns after a clock edge, where a comparator begins to evaluate,
* while the over-range pixel was tracked. A second .option line does not override.
.option method=gear reltol=1e-4 xtrtol=2 rshunt=1e12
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
