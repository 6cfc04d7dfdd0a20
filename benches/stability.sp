Opamp loop stability on the stage

* Start the operating point from gmin stepping, with a 1 TOhm shunt on every
* node, so that the servo loops do not swing the first Newton steps.
.option rshunt=1e12 noopiter

.include loop_stage.spice

* Hold, the feedback factor of 0.81: set A holds as in HP2, Cs and Cf both on the outputs
* Amplify, the feedback factor of 0.41: set A amplifies with vcm selected, where
* the reference switches have their highest resistance
* Set B samples the outputs in both.

* Differential loop, cut between the summing nodes and the opamp inputs
* Tian's double injection: a differential test voltage in series, then a test
* current into the opamp side. The same copies give the common-mode returns.
xh inph innh sumph sumnh outph outnh loop_stage acso=1 acfo=1 arc=0
vzhp innh sumph dc 0 ac 1m
vzhn inph sumnh dc 0 ac -1m
izhp 0 innh dc 0 ac 0
izhn 0 inph dc 0 ac 0

xa inpa inna sumpa sumna outpa outna loop_stage acso=0 acfo=1 arc=1
vzap inna sumpa dc 0 ac 1m
vzan inpa sumna dc 0 ac -1m
izap 0 inna dc 0 ac 0
izan 0 inpa dc 0 ac 0

* Common-mode loops, each split at one node inside the opamp
* Neither cmfb nor cmc can be cut, so each loop gain is the product of two
* transfers. H1 is the response to the node driven through 1 F, in its own copy.
* H2 is the node's voltage over the sensed common mode, loop closed, with a
* common-mode current into the sensed nodes of the copies above.

* SC CMFB loop, split at cmfb, outputs sensed
xhf sumnhf sumphf sumphf sumnhf outphf outnhf loop_stage acso=1 acfo=1 arc=0
chf xhf.xop.cmfb dhf 1                ; a short above 10 kHz, open at DC
vhf dhf 0 dc 0 ac 1m

xaf sumnaf sumpaf sumpaf sumnaf outpaf outnaf loop_stage acso=0 acfo=1 arc=1
caf xaf.xop.cmfb daf 1                ; as chf
vaf daf 0 dc 0 ac 1m

iohp 0 outph dc 0 ac 0
iohn 0 outnh dc 0 ac 0
ioap 0 outpa dc 0 ac 0
ioan 0 outna dc 0 ac 0

* First-stage common-mode loop, split at cmc, x1p and x1n sensed
xhc sumnhc sumphc sumphc sumnhc outphc outnhc loop_stage acso=1 acfo=1 arc=0
chc xhc.xop.cmc dhc 1                 ; as chf
vhc dhc 0 dc 0 ac 1m

xac sumnac sumpac sumpac sumnac outpac outnac loop_stage acso=0 acfo=1 arc=1
cac xac.xop.cmc dac 1                 ; as chf
vac dac 0 dc 0 ac 1m

ixhp 0 xh.xop.x1p dc 0 ac 0
ixhn 0 xh.xop.x1n dc 0 ac 0
ixap 0 xa.xop.x1p dc 0 ac 0
ixan 0 xa.xop.x1n dc 0 ac 0

.control
* Inject the test voltage, and read the driven common-mode halves
ac dec 40 100k 3g
let tvh = -(v(sumph)-v(sumnh))/(v(innh)-v(inph))
let tva = -(v(sumpa)-v(sumna))/(v(inna)-v(inpa))
let h1fh = (v(outphf)+v(outnhf))/2/v(xhf.xop.cmfb)
let h1fa = (v(outpaf)+v(outnaf))/2/v(xaf.xop.cmfb)
let h1ch = (v(xhc.xop.x1p)+v(xhc.xop.x1n))/2/v(xhc.xop.cmc)
let h1ca = (v(xac.xop.x1p)+v(xac.xop.x1n))/2/v(xac.xop.cmc)
let aol = (v(outpa)-v(outna))/(v(inpa)-v(inna))
let aoldb = db(aol)
meas ac gbw when aoldb=0

* Inject the test current
alter vzhp acmag = 0
alter vzhn acmag = 0
alter vzap acmag = 0
alter vzan acmag = 0
alter izhp acmag = 1e-6
alter izhn acmag = -1e-6
alter izap acmag = 1e-6
alter izan acmag = -1e-6
ac dec 40 100k 3g
let tih = (i(vzhp)-i(vzhn))/(2e-6-(i(vzhp)-i(vzhn)))
let tia = (i(vzap)-i(vzan))/(2e-6-(i(vzap)-i(vzan)))

* Drive the outputs in common mode
alter izhp acmag = 0
alter izhn acmag = 0
alter izap acmag = 0
alter izan acmag = 0
alter iohp acmag = 1e-6
alter iohn acmag = 1e-6
alter ioap acmag = 1e-6
alter ioan acmag = 1e-6
ac dec 40 100k 3g
let h2fh = v(xh.xop.cmfb)/((v(outph)+v(outnh))/2)
let h2fa = v(xa.xop.cmfb)/((v(outpa)+v(outna))/2)

* Drive the first-stage outputs in common mode
alter iohp acmag = 0
alter iohn acmag = 0
alter ioap acmag = 0
alter ioan acmag = 0
alter ixhp acmag = 1e-7
alter ixhn acmag = 1e-7
alter ixap acmag = 1e-7
alter ixan acmag = 1e-7
ac dec 40 100k 3g
let h2ch = v(xh.xop.cmc)/((v(xh.xop.x1p)+v(xh.xop.x1n))/2)
let h2ca = v(xa.xop.cmc)/((v(xa.xop.x1p)+v(xa.xop.x1n))/2)

* Combine the runs and read the margins
let th = (ac1.tvh*ac2.tih-1)/(ac1.tvh+ac2.tih+2)
let ta = (ac1.tva*ac2.tia-1)/(ac1.tva+ac2.tia+2)
let tfh = -ac1.h1fh*ac3.h2fh
let tfa = -ac1.h1fa*ac3.h2fa
let tch = -ac1.h1ch*h2ch
let tca = -ac1.h1ca*h2ca
let thdb = db(th)
let tadb = db(ta)
let tfhdb = db(tfh)
let tfadb = db(tfa)
let tchdb = db(tch)
let tcadb = db(tca)

* Unwrap each phase from its low end, near 0 deg or, for a loop gain that starts
* negative, near -180 deg
* With cmfb or cmc held, the common mode has a second loop through the summing
* nodes and the input pair. It is positive, and above unity with cmc held or in
* the hold phase, so the split loop gain starts negative. The loop is then stable
* with one encirclement of -1, and its margin is still read from -180 deg.
let thph = 180/pi*cph(th)
let taph = 180/pi*cph(ta)
let tfhph = 180/pi*cph(tfh)
let tfaph = 180/pi*cph(tfa)
let tchph = 180/pi*cph(tch)
let tcaph = 180/pi*cph(tca)
let thph = thph-360*floor((thph[0]+270)/360)
let taph = taph-360*floor((taph[0]+270)/360)
let tfhph = tfhph-360*floor((tfhph[0]+270)/360)
let tfaph = tfaph-360*floor((tfaph[0]+270)/360)
let tchph = tchph-360*floor((tchph[0]+270)/360)
let tcaph = tcaph-360*floor((tcaph[0]+270)/360)
meas ac fc_hold when thdb=0
meas ac fc_amp when tadb=0
meas ac ph_hold find thph when thdb=0
meas ac ph_amp find taph when tadb=0
meas ac fc_cm_hold when tfhdb=0
meas ac fc_cm_amp when tfadb=0
meas ac ph_cm_hold find tfhph when tfhdb=0
meas ac ph_cm_amp find tfaph when tfadb=0
meas ac fc_cm1_hold when tchdb=0
meas ac fc_cm1_amp when tcadb=0
meas ac ph_cm1_hold find tchph when tchdb=0
meas ac ph_cm1_amp find tcaph when tcadb=0

let pm_hold = 180+ph_hold
let pm_amp = 180+ph_amp
let pm_cm_hold = 180+ph_cm_hold
let pm_cm_amp = 180+ph_cm_amp
let pm_cm1_hold = 180+ph_cm1_hold
let pm_cm1_amp = 180+ph_cm1_amp
let phase_margin_deg = min(pm_hold, pm_amp)
let cmfb_phase_margin_deg = min(pm_cm_hold, pm_cm_amp)
let cm1_phase_margin_deg = min(pm_cm1_hold, pm_cm1_amp)
let unity_hold_mhz = fc_hold/1e6
let unity_amp_mhz = fc_amp/1e6
let unity_cm_mhz = min(fc_cm_hold, fc_cm_amp)/1e6
let unity_cm1_mhz = min(fc_cm1_hold, fc_cm1_amp)/1e6
let gbw_mhz = ac1.gbw/1e6
print pm_hold
print pm_amp
print pm_cm_hold
print pm_cm_amp
print pm_cm1_hold
print pm_cm1_amp
print unity_hold_mhz
print unity_amp_mhz
print unity_cm_mhz
print unity_cm1_mhz
print gbw_mhz
print phase_margin_deg
print cmfb_phase_margin_deg
print cm1_phase_margin_deg

* Count the Newton iterations of every operating point and sweep
rusage totiter
.endc
.end
