Opamp DC gain with the CMFB clocked

* Tighten the tolerances, because the input error is tens of microvolts
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14 rshunt=1e12

* Stage capacitors: 6x6 um units, top plate on the summing node
.subckt amp_net out sum in vss
XF1 sum out cap_cmim w=6u l=6u
XF2 sum out cap_cmim w=6u l=6u
XS1 sum in cap_cmim w=6u l=6u
XS2 sum in cap_cmim w=6u l=6u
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

* Supplies and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd ibias 10u

* Non-overlapping phases, 100 ns period, ph1 high from the start
Vph1 ph1s 0 pulse({vdd} 0 60.5n 0.2n 0.2n 51.5n 100n)
Vph2 ph2s 0 pulse(0 {vdd} 62n 0.2n 0.2n 48.3n 100n)
XR1 ph1s ph1 0 rppd w=1u l=4u
XR2 ph2s ph2 0 rppd w=1u l=4u

* Step the output through -0.2, -0.1, 0, +0.1 and +0.2 V a side. The clocks
* run so that the switched-capacitor CMFB holds the output common mode, and
* each level is read at the end of ph1 in its third period.
Vinp vinps 0 pwl(0 0.6 600n 0.6 600.2n 0.8 900n 0.8 900.2n 0.7 1200n 0.7 1200.2n 0.6 1500n 0.6 1500.2n 0.5 1800n 0.5 1800.2n 0.4)
Vinn vinns 0 pwl(0 0.6 600n 0.6 600.2n 0.4 900n 0.4 900.2n 0.5 1200n 0.5 1200.2n 0.6 1500n 0.6 1500.2n 0.7 1800n 0.7 1800.2n 0.8)
XRIP vinps vinp 0 rppd w=1u l=4u
XRIN vinns vinn 0 rppd w=1u l=4u

* Opamp in the stage at a gain of -1
XDUT sumn sump outp outn vcm ibias ph1 ph2 vdd 0 opamp
XNP outp sump vinp 0 amp_net
XNN outn sumn vinn 0 amp_net
XLP outp vcm 0 out_load
XLN outn vcm 0 out_load

* Summing nodes start at vcm, as after the sampling phase
.ic v(sump)=0.6 v(sumn)=0.6 v(outp)=0.6 v(outn)=0.6

.save v(outp) v(outn) v(sump) v(sumn)
.tran 1n 2100n

.control
run
let vod = v(outp)-v(outn)
let ve = v(sumn)-v(sump)
let voc = (v(outp)+v(outn))/2
meas tran vo1 find vod at=858n
meas tran ve1 find ve at=858n
meas tran vo2 find vod at=1158n
meas tran ve2 find ve at=1158n
meas tran vo3 find vod at=1458n
meas tran ve3 find ve at=1458n
meas tran vo4 find vod at=1758n
meas tran ve4 find ve at=1758n
meas tran vo5 find vod at=2058n
meas tran ve5 find ve at=2058n
meas tran vcm1 find voc at=858n
meas tran vcm5 find voc at=2058n

* Take the gain between neighbouring levels as the change of the differential
* output over the change of the differential error at the opamp inputs
let g1 = (vo2-vo1)/(ve2-ve1)
let g2 = (vo3-vo2)/(ve3-ve2)
let g3 = (vo4-vo3)/(ve4-ve3)
let g4 = (vo5-vo4)/(ve5-ve4)
let gain_min = min(min(g1, g2), min(g3, g4))
let out_cm_error_mv = 1000*(max(abs(vcm1-0.6), abs(vcm5-0.6)))
print g1
print g2
print g3
print g4
print out_cm_error_mv
rusage totiter tranpoints accept

* Stop with an error on a segment gain at or below zero, because that is
* positive feedback and db() would print its magnitude as a gain
if gain_min gt 0
  let dc_gain_db = db(gain_min)
  print dc_gain_db
else
  echo "error: a segment gain is missing, zero or negative, so no dc_gain_db"
  quit 1
end
* Quit here, because batch mode would otherwise run the whole analysis a second time.
quit
.endc
.end
