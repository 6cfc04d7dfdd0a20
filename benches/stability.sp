Opamp loop stability

* Start the operating point from gmin stepping, with a 1 TOhm shunt on every
* node, so that the servo loops do not swing the first Newton steps.
.option rshunt=1e12 noopiter

* Stage capacitors: 6x6 um units, top plate on the summing node
.subckt hold_net out sum vss
XU1 sum out cap_cmim w=6u l=6u
XU2 sum out cap_cmim w=6u l=6u
XU3 sum out cap_cmim w=6u l=6u
XU4 sum out cap_cmim w=6u l=6u
* switch junctions and routing, estimated
Cwsum sum vss 30f
.ends hold_net

.subckt amp_net out sum ref vss
XF1 sum out cap_cmim w=6u l=6u
XF2 sum out cap_cmim w=6u l=6u
XS1 sum ref cap_cmim w=6u l=6u
XS2 sum ref cap_cmim w=6u l=6u
* switch junctions and routing, estimated
Cwsum sum vss 30f
.ends amp_net

* Sampling set, comparator input and routing on each output
.subckt out_load out vcm vss
XL1 vcm out cap_cmim w=6u l=6u
XL2 vcm out cap_cmim w=6u l=6u
XL3 vcm out cap_cmim w=6u l=6u
XL4 vcm out cap_cmim w=6u l=6u
XCMP out vss cap_cmim w=3.1u l=3.1u
* 100 um of routing at 0.2 fF/um, estimated
Cwout out vss 20f
.ends out_load

* Supplies and phases, with the CMFB frozen in ph1 (set 2 senses)
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0

* The differential loop is broken at the opamp inputs for Tian's double
* injection. Every DC path added is a 1 MH inductor, open above a few kHz. The
* inputs are held at vcm plus the differential feedback, because a plain short
* from output to input also admits a DC state with the opamp off. A source on
* cmfb, also through 1 MH, sets the output common mode at DC.

* Differential loop, hold
Ibh vdd ibh 10u
XDH inph innh outph outnh vcm ibh ph1 ph2 vdd 0 opamp
XNHP outph sumph 0 hold_net
XNHN outnh sumnh 0 hold_net
XLHP outph vcm 0 out_load
XLHN outnh vcm 0 out_load
Vzhp innh sumph dc 0 ac 1m
Vzhn inph sumnh dc 0 ac -1m
Izhp 0 innh dc 0 ac 0
Izhn 0 inph dc 0 ac 0
Edhp dhp 0 vol='0.6+0.5*(v(outph)-v(outnh))'
Edhn dhn 0 vol='0.6-0.5*(v(outph)-v(outnh))'
Ldhp dhp innh 1e6
Ldhn dhn inph 1e6
Esh svh 0 vol='v(xdh.cmref)+5*(0.5*(v(outph)+v(outnh))-0.6)'
Lsh svh xdh.cmfb 1e6

* Differential loop, amplify
Iba vdd iba 10u
XDA inpa inna outpa outna vcm iba ph1 ph2 vdd 0 opamp
XNAP outpa sumpa vcm 0 amp_net
XNAN outna sumna vcm 0 amp_net
XLAP outpa vcm 0 out_load
XLAN outna vcm 0 out_load
Vzap inna sumpa dc 0 ac 1m
Vzan inpa sumna dc 0 ac -1m
Izap 0 inna dc 0 ac 0
Izan 0 inpa dc 0 ac 0
Edap dap 0 vol='0.6+0.5*(v(outpa)-v(outna))'
Edan dan 0 vol='0.6-0.5*(v(outpa)-v(outna))'
Ldap dap inna 1e6
Ldan dan inpa 1e6
Esa sva 0 vol='v(xda.cmref)+5*(0.5*(v(outpa)+v(outna))-0.6)'
Lsa sva xda.cmfb 1e6

* The common-mode loop lies inside the cell, so it is split at cmfb. H1 is the
* output common mode per volt on cmfb (driven through 1 F), H2 is cmfb per
* volt of output common mode (loop closed, current into the outputs), and the
* loop gain is -H1*H2. This treats the sense capacitors as a load to ground,
* under 10 % of the output load.

* Common-mode loop, hold, cmfb driven
Ibc1 vdd ibc1 10u
XDC1 sumn1 sump1 outp1 outn1 vcm ibc1 ph1 ph2 vdd 0 opamp
XNC1P outp1 sump1 0 hold_net
XNC1N outn1 sumn1 0 hold_net
XLC1P outp1 vcm 0 out_load
XLC1N outn1 vcm 0 out_load
Edc1p dc1p 0 vol='0.6+0.5*(v(outp1)-v(outn1))'
Edc1n dc1n 0 vol='0.6-0.5*(v(outp1)-v(outn1))'
Ldc1p dc1p sump1 1e6
Ldc1n dc1n sumn1 1e6
Es1 sv1 0 vol='v(xdc1.cmref)+5*(0.5*(v(outp1)+v(outn1))-0.6)'
Ls1 sv1 xdc1.cmfb 1e6
Cd1 xdc1.cmfb dr1 1
Vd1 dr1 0 dc 0 ac 1m

* Common-mode loop, hold, current into the outputs
Ibc2 vdd ibc2 10u
XDC2 sumn2 sump2 outp2 outn2 vcm ibc2 ph1 ph2 vdd 0 opamp
XNC2P outp2 sump2 0 hold_net
XNC2N outn2 sumn2 0 hold_net
XLC2P outp2 vcm 0 out_load
XLC2N outn2 vcm 0 out_load
Edc2p dc2p 0 vol='0.6+0.5*(v(outp2)-v(outn2))'
Edc2n dc2n 0 vol='0.6-0.5*(v(outp2)-v(outn2))'
Ldc2p dc2p sump2 1e6
Ldc2n dc2n sumn2 1e6
Es2 sv2 0 vol='v(xdc2.cmref)+5*(0.5*(v(outp2)+v(outn2))-0.6)'
Ls2 sv2 xdc2.cmfb 1e6
Ii2p 0 outp2 dc 0 ac 1u
Ii2n 0 outn2 dc 0 ac 1u

* Common-mode loop, amplify, cmfb driven
Ibc3 vdd ibc3 10u
XDC3 sumn3 sump3 outp3 outn3 vcm ibc3 ph1 ph2 vdd 0 opamp
XNC3P outp3 sump3 vcm 0 amp_net
XNC3N outn3 sumn3 vcm 0 amp_net
XLC3P outp3 vcm 0 out_load
XLC3N outn3 vcm 0 out_load
Edc3p dc3p 0 vol='0.6+0.5*(v(outp3)-v(outn3))'
Edc3n dc3n 0 vol='0.6-0.5*(v(outp3)-v(outn3))'
Ldc3p dc3p sump3 1e6
Ldc3n dc3n sumn3 1e6
Es3 sv3 0 vol='v(xdc3.cmref)+5*(0.5*(v(outp3)+v(outn3))-0.6)'
Ls3 sv3 xdc3.cmfb 1e6
Cd3 xdc3.cmfb dr3 1
Vd3 dr3 0 dc 0 ac 1m

* Common-mode loop, amplify, current into the outputs
Ibc4 vdd ibc4 10u
XDC4 sumn4 sump4 outp4 outn4 vcm ibc4 ph1 ph2 vdd 0 opamp
XNC4P outp4 sump4 vcm 0 amp_net
XNC4N outn4 sumn4 vcm 0 amp_net
XLC4P outp4 vcm 0 out_load
XLC4N outn4 vcm 0 out_load
Edc4p dc4p 0 vol='0.6+0.5*(v(outp4)-v(outn4))'
Edc4n dc4n 0 vol='0.6-0.5*(v(outp4)-v(outn4))'
Ldc4p dc4p sump4 1e6
Ldc4n dc4n sumn4 1e6
Es4 sv4 0 vol='v(xdc4.cmref)+5*(0.5*(v(outp4)+v(outn4))-0.6)'
Ls4 sv4 xdc4.cmfb 1e6
Ii4p 0 outp4 dc 0 ac 1u
Ii4n 0 outn4 dc 0 ac 1u

.control
* Inject the test voltage, and measure both common-mode halves
ac dec 40 10k 3g
let tvh = -(v(sumph)-v(sumnh))/(v(innh)-v(inph))
let tva = -(v(sumpa)-v(sumna))/(v(inna)-v(inpa))
let tch = -(v(outp1)+v(outn1))/2/v(xdc1.cmfb)*v(xdc2.cmfb)/((v(outp2)+v(outn2))/2)
let tca = -(v(outp3)+v(outn3))/2/v(xdc3.cmfb)*v(xdc4.cmfb)/((v(outp4)+v(outn4))/2)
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
ac dec 40 10k 3g
let tih = (i(vzhp)-i(vzhn))/(2e-6-(i(vzhp)-i(vzhn)))
let tia = (i(vzap)-i(vzan))/(2e-6-(i(vzap)-i(vzan)))

* Combine the two runs and read the margins
let th = (ac1.tvh*tih-1)/(ac1.tvh+tih+2)
let ta = (ac1.tva*tia-1)/(ac1.tva+tia+2)
let tch = ac1.tch
let tca = ac1.tca
let thdb = db(th)
let tadb = db(ta)
let tchdb = db(tch)
let tcadb = db(tca)
let thph = 180/pi*cph(th)
let taph = 180/pi*cph(ta)
let tchph = 180/pi*cph(tch)
let tcaph = 180/pi*cph(tca)
meas ac fc_hold when thdb=0
meas ac fc_amp when tadb=0
meas ac ph_hold find thph when thdb=0
meas ac ph_amp find taph when tadb=0
meas ac fc_cm_hold when tchdb=0
meas ac fc_cm_amp when tcadb=0
meas ac ph_cm_hold find tchph when tchdb=0
meas ac ph_cm_amp find tcaph when tcadb=0

let pm_hold = 180+ph_hold
let pm_amp = 180+ph_amp
let pm_cm_hold = 180+ph_cm_hold
let pm_cm_amp = 180+ph_cm_amp
let phase_margin_deg = min(pm_hold, pm_amp)
let cmfb_phase_margin_deg = min(pm_cm_hold, pm_cm_amp)
let unity_hold_mhz = fc_hold/1e6
let unity_amp_mhz = fc_amp/1e6
let unity_cm_mhz = min(fc_cm_hold, fc_cm_amp)/1e6
let gbw_mhz = ac1.gbw/1e6
print pm_hold
print pm_amp
print pm_cm_hold
print pm_cm_amp
print unity_hold_mhz
print unity_amp_mhz
print unity_cm_mhz
print gbw_mhz
print phase_margin_deg
print cmfb_phase_margin_deg

* Count the Newton iterations of both operating points and sweeps
rusage totiter
.endc
.end
