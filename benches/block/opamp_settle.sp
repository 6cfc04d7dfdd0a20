Opamp settling in the stage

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

* Step the output 0.2 V a side at ph1 rising edges, up at 612 ns and back
* at 1012 ns, then 0.4 V a side at 1612 ns and 1812 ns for the slew rate
Vinp vinps 0 pwl(0 0.6 612n 0.6 612.2n 0.4 1012n 0.4 1012.2n 0.6 1412n 0.6 1412.2n 0.4 1612n 0.4 1612.2n 0.8 1812n 0.8 1812.2n 0.4)
Vinn vinns 0 pwl(0 0.6 612n 0.6 612.2n 0.8 1012n 0.8 1012.2n 0.6 1412n 0.6 1412.2n 0.8 1612n 0.8 1612.2n 0.4 1812n 0.4 1812.2n 0.8)
XRIP vinps vinp 0 rppd w=1u l=4u
XRIN vinns vinn 0 rppd w=1u l=4u

* Opamp in the stage at a gain of -1
XDUT sumn sump outp outn vcm ibias ph1 ph2 vdd 0 opamp
XNP outp sump vinp 0 amp_net
XNN outn sumn vinn 0 amp_net
XLP outp vcm 0 out_load
XLN outn vcm 0 out_load

.ic v(sump)=0.6 v(sumn)=0.6 v(outp)=0.6 v(outn)=0.6
.save v(outp) v(outn) v(vdd) vdd#branch
.tran 0.1n 2000n 0 0.1n

.control
run
let vod = v(outp)-v(outn)
* Read the error 48 ns after each step against the same point three periods on
meas tran vup find vod at=660.2n
meas tran vupf find vod at=960.2n
meas tran vdn find vod at=1060.2n
meas tran vdnf find vod at=1360.2n
* Take the slew rate as the steepest slope once the first nanosecond's
* capacitive kick is over
let dvp = deriv(v(outp))
meas tran srd min dvp from=1613n to=1640n
meas tran sru max dvp from=1813n to=1840n
meas tran idd avg vdd#branch from=200n to=600n
let settle_error_mv = 1000*max(abs(vup-vupf), abs(vdn-vdnf))
let slew_v_per_us = min(sru, -srd)/1e6
let power_uw = -idd*1e6*v(vdd)[1]
print settle_error_mv
print slew_v_per_us
print power_uw
.endc
.end
