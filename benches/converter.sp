nerpipe whole converter, 16 held inputs

.include ../cells/nerpipe.spice
.include logic_cosim.spice
.include supplies.spice
.include dut.spice

.param vdd=1.2
.param thalf=50n
.param tstart={8.5*thalf}

* Held pixel, differential around 0.6 V
* Each level arrives halfway through the conversion before the one that samples it.
.param t0={tstart-5*thalf}
vinp vinp_src 0 pwl(0 0.4008
+ {t0+10*thalf} 0.4008 {t0+10*thalf+20n} 0.4244
+ {t0+20*thalf} 0.4244 {t0+20*thalf+20n} 0.44965
+ {t0+30*thalf} 0.44965 {t0+30*thalf+20n} 0.47545
+ {t0+40*thalf} 0.47545 {t0+40*thalf+20n} 0.50235
+ {t0+50*thalf} 0.50235 {t0+50*thalf+20n} 0.5256
+ {t0+60*thalf} 0.5256 {t0+60*thalf+20n} 0.5492
+ {t0+70*thalf} 0.5492 {t0+70*thalf+20n} 0.57415
+ {t0+80*thalf} 0.57415 {t0+80*thalf+20n} 0.59965
+ {t0+90*thalf} 0.59965 {t0+90*thalf+20n} 0.6229
+ {t0+100*thalf} 0.6229 {t0+100*thalf+20n} 0.65155
+ {t0+110*thalf} 0.65155 {t0+110*thalf+20n} 0.67475
+ {t0+120*thalf} 0.67475 {t0+120*thalf+20n} 0.70135
+ {t0+130*thalf} 0.70135 {t0+130*thalf+20n} 0.7271
+ {t0+140*thalf} 0.7271 {t0+140*thalf+20n} 0.75305
+ {t0+150*thalf} 0.75305 {t0+150*thalf+20n} 0.7995)
vinn vinn_src 0 pwl(0 0.7992
+ {t0+10*thalf} 0.7992 {t0+10*thalf+20n} 0.7756
+ {t0+20*thalf} 0.7756 {t0+20*thalf+20n} 0.75035
+ {t0+30*thalf} 0.75035 {t0+30*thalf+20n} 0.72455
+ {t0+40*thalf} 0.72455 {t0+40*thalf+20n} 0.69765
+ {t0+50*thalf} 0.69765 {t0+50*thalf+20n} 0.6744
+ {t0+60*thalf} 0.6744 {t0+60*thalf+20n} 0.6508
+ {t0+70*thalf} 0.6508 {t0+70*thalf+20n} 0.62585
+ {t0+80*thalf} 0.62585 {t0+80*thalf+20n} 0.60035
+ {t0+90*thalf} 0.60035 {t0+90*thalf+20n} 0.5771
+ {t0+100*thalf} 0.5771 {t0+100*thalf+20n} 0.54845
+ {t0+110*thalf} 0.54845 {t0+110*thalf+20n} 0.52525
+ {t0+120*thalf} 0.52525 {t0+120*thalf+20n} 0.49865
+ {t0+130*thalf} 0.49865 {t0+130*thalf+20n} 0.4729
+ {t0+140*thalf} 0.4729 {t0+140*thalf+20n} 0.44695
+ {t0+150*thalf} 0.44695 {t0+150*thalf+20n} 0.4005)
* Start the CMFB and the capacitor sets near their settled levels, as the other converter decks do
.ic v(xdut.xstage.xop.cmfb)=0.33 v(xdut.xstage.xop.cmref)=0.33
+ v(xdut.xstage.xop.r1c)=0.33 v(xdut.xstage.xop.r2c)=0.33
+ v(xdut.xstage.xop.r1p)=0.6 v(xdut.xstage.xop.r1n)=0.6
+ v(xdut.xstage.xop.r2p)=0.6 v(xdut.xstage.xop.r2n)=0.6
+ v(xdut.xstage.xop.x1p)=0.69 v(xdut.xstage.xop.x1n)=0.69
+ v(outp)=0.6 v(outn)=0.6 v(xdut.xstage.sump)=0.6 v(xdut.xstage.sumn)=0.6

* Converge each point to 1e-4 with a tighter truncation estimate than the settling
* deck (xtrtol 3), because with the 152 fF Miller capacitors this deck stopped at
* ss_cold with "timestep too small" 2.2 ns after a clock edge, where a comparator
* begins to evaluate, as the over-range deck did. A second .option line does not override.
.option method=gear reltol=1e-4 xtrtol=2 rshunt=1e12
.save v(vsupply) i(vsup) v(vinp_src) v(vinn_src) v(xdut.a_smp) v(valid)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 2n {tstart+165*thalf} uic

.control
* Report the simulated time every microsecond, because the run takes many minutes
let mark = 0
let marks = 0
while marks < 8
  let mark = mark + 1e-6
  let marks = marks + 1
  stop when time > $&mark
  if marks = 1
    run
  else
    resume
  end
  delete all
  let reached = time[length(time)-1] * 1e6
  echo "progress: $&reached us of 8.7 us simulated"

  * Stop on an aborted run, because resume would start it again from zero
  if reached < mark * 1e6
    echo "error: the run stopped at $&reached us, short of its mark"
    quit 1
  end
end
resume

* Measure the supply power over conversions 1 to 15 (tstart + 10 thalf to tstart + 160 thalf)
* The measures sit here, because a .meas line would be taken at the first stop.
meas tran supply_a avg i(vsup) from=0.925u to=8.425u
meas tran supply_v avg v(vsupply) from=0.925u to=8.425u
let power_mw = -supply_a * supply_v * 1e3
echo "power_mw = $&power_mw"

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
wrdata converter.txt vin sample valid code7 code6 code5 code4 code3 code2 code1 code0
echo "half_phases = 173.5"
rusage totiter tranpoints accept
* Quit here, because batch mode would otherwise run the whole analysis a second time.
quit
.endc

.end
