Opamp loop stability on the stage

* Start the operating point from gmin stepping, with a 1 TOhm shunt on every
* node, so that the servo loops do not swing the first Newton steps.
.option rshunt=1e12 noopiter

* Stage with its opamp, both comparators and the top-level wiring
* The summing nodes reach the opamp only through the ports inp and inn, where the
* loop is cut. The set A controls are parameters, and every other control sits
* at its level in phi2, in which set B samples the output and the CMFB senses
* through refresh set 1.
.subckt loop_stage inp inn sump sumn outp outn acso=0 acfo=0 arc=0

* Supply, references and bias through their source impedances
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5                  ; supply wiring
cdecap vdd 0 200p                     ; on-chip decoupling
vrefpsrc vrefp_src 0 0.8
rrefp vrefp_src vrefp 20              ; reference buffer output
crefp vrefp 0 100p                    ; reference decoupling
vrefnsrc vrefn_src 0 0.4
rrefn vrefn_src vrefn 20              ; as rrefp
crefn vrefn 0 100p                    ; as crefp
vcmsrc vcm_src 0 0.6
rcm vcm_src vcm 20                    ; as rrefp
ccm vcm 0 100p                        ; as crefp
ibias vdd ibias 10u
rbias vdd ibias 10meg                 ; output resistance of the bias source

* Opamp and stage capacitors, crossed at the summing nodes as in the stage
xop inp inn outp outn vcm ibias ph1 ph2 vdd 0 opamp
xcore vinp vinn sump sumn outp outn vrefp vrefn vcm ph1 ph2 ph1e ph2e
+ a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd 0 sccore

* Comparators on the outputs, decided and latched as through most of a phase
xcomphi outp outn vrefp vrefn vcm comp_last comp_rst dec_hi dec_hi_b vdd 0 comparator
xcomplo outp outn vrefn vrefp vcm 0 comp_rst dec_lo dec_lo_b vdd 0 comparator
vlast comp_last_src 0 0
rlast comp_last_src comp_last 100     ; logic driver

* Estimated wiring of the converter top
cwoutp outp 0 15f                     ; 75 um at 0.2 fF/um
cwoutn outn 0 15f                     ; as cwoutp
cwph1 ph1 0 20f                       ; 100 um at 0.2 fF/um
cwph2 ph2 0 20f                       ; as cwph1
cwph1e ph1e 0 20f                     ; as cwph1
cwph2e ph2e 0 20f                     ; as cwph1
cwasmp a_smp 0 20f                    ; as cwph1
cwacso a_cso 0 20f                    ; as cwph1
cwacfo a_cfo 0 20f                    ; as cwph1
cwbcso b_cso 0 20f                    ; as cwph1
cwbcfo b_cfo 0 20f                    ; as cwph1
cwbclr b_clr 0 20f                    ; as cwph1
cwarp a_rp 0 15f                      ; 75 um at 0.2 fF/um
cwarc a_rc 0 15f                      ; as cwarp
cwarn a_rn 0 15f                      ; as cwarp
cwbrp b_rp 0 15f                      ; as cwarp
cwbrc b_rc 0 15f                      ; as cwarp
cwbrn b_rn 0 15f                      ; as cwarp
cwrst comp_rst 0 10f                  ; 50 um at 0.2 fF/um
cwlast comp_last 0 10f                ; as cwrst
cwdechi dec_hi 0 10f                  ; as cwrst
cwdeclo dec_lo 0 10f                  ; as cwrst

* Held pixel through 2 kOhm a side, not sampled
vinp vinp_src 0 0.6
vinn vinn_src 0 0.6
rinp vinp_src vinp 2k                 ; column line
rinn vinn_src vinn 2k                 ; as rinp

* Hold the controls at their phi2 levels
vph1 ph1_src 0 0
vph2 ph2_src 0 {vdd}
vph1e ph1e_src 0 0
vph2e ph2e_src 0 {vdd}
vasmp a_smp_src 0 0
vacso a_cso_src 0 {acso*vdd}
vacfo a_cfo_src 0 {acfo*vdd}
varp a_rp_src 0 0
varc a_rc_src 0 {arc*vdd}
varn a_rn_src 0 0
vbcso b_cso_src 0 {vdd}
vbcfo b_cfo_src 0 {vdd}
vbclr b_clr_src 0 0
vbrp b_rp_src 0 0
vbrc b_rc_src 0 0
vbrn b_rn_src 0 0
vrst comp_rst_src 0 0

* Drive each control through 100 Ohm
rph1 ph1_src ph1 100                  ; driver output
rph2 ph2_src ph2 100                  ; as rph1
rph1e ph1e_src ph1e 100               ; as rph1
rph2e ph2e_src ph2e 100               ; as rph1
rasmp a_smp_src a_smp 100             ; as rph1
racso a_cso_src a_cso 100             ; as rph1
racfo a_cfo_src a_cfo 100             ; as rph1
rarp a_rp_src a_rp 100                ; as rph1
rarc a_rc_src a_rc 100                ; as rph1
rarn a_rn_src a_rn 100                ; as rph1
rbcso b_cso_src b_cso 100             ; as rph1
rbcfo b_cfo_src b_cfo 100             ; as rph1
rbclr b_clr_src b_clr 100             ; as rph1
rbrp b_rp_src b_rp 100                ; as rph1
rbrc b_rc_src b_rc 100                ; as rph1
rbrn b_rn_src b_rn 100                ; as rph1
rcomprst comp_rst_src comp_rst 100    ; as rph1

* Set the operating point through 1 MH paths, open above a few kHz
* The opamp inputs get vcm plus half the differential output, because a plain
* inductor from output to input also admits a DC state with the opamp off. The
* summing nodes float in every phase and reach DC only through these paths.
edcp dcp 0 vol='0.6+0.5*(v(outp)-v(outn))'
edcn dcn 0 vol='0.6-0.5*(v(outp)-v(outn))'
ldcp dcp inn 1e6                      ; open above a few kHz
ldcn dcn inp 1e6                      ; as ldcp

* Servo cmfb, whose charge the refresh sets would hold, to an output common mode at vcm
ecms cms 0 vol='v(xop.cmref)+5*(0.5*(v(outp)+v(outn))-0.6)'
lcms cms xop.cmfb 1e6                 ; as ldcp

* Hold each comparator in its decision through 1 MH
* Without it the operating point finds both latches balanced at mid-rail. With
* the outputs at vcm, comp_hi holds dn low and comp_lo holds dp low, as after
* a decision.
vdechi dechi_set 0 0
ldechi dechi_set xcomphi.dn 1e6       ; as ldcp
vdeclo declo_set 0 0
ldeclo declo_set xcomplo.dp 1e6       ; as ldcp
.ends loop_stage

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
