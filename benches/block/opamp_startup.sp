Opamp start-up of the output common mode
.option method=gear rshunt=1e12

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

* Ramp the supply in 100 ns, every capacitor discharged
Vdd vdd 0 pwl(0 0 100n {vdd})
Vcm vcm 0 0.6
Ibias vdd ibias 10u

* Non-overlapping phases, 100 ns period
Vph1 ph1s 0 pulse(0 {vdd} 12n 0.2n 0.2n 48.3n 100n)
Vph2 ph2s 0 pulse(0 {vdd} 62n 0.2n 0.2n 48.3n 100n)
XR1 ph1s ph1 0 rppd w=1u l=4u
XR2 ph2s ph2 0 rppd w=1u l=4u

* Close the loop at a gain of -1 with 100 kOhm resistors, so that only the
* CMFB sets the output common mode
XRFP outp sump 0 rhigh w=0.5u l=34u
XRFN outn sumn 0 rhigh w=0.5u l=34u
XRIP sump vcm 0 rhigh w=0.5u l=34u
XRIN sumn vcm 0 rhigh w=0.5u l=34u

XDUT sumn sump outp outn vcm ibias ph1 ph2 vdd 0 opamp
XLP outp vcm 0 out_load
XLN outn vcm 0 out_load

.save v(outp) v(outn)
.tran 1n 3u uic

.control
run
let cmerr = abs((v(outp)+v(outn))/2-0.6)
* Take the last time the common mode leaves the 20 mV band around vcm
meas tran tlast when cmerr=0.02 cross=last
meas tran errend find cmerr at=3u
let startup_us = tlast*1e6
let cm_error_end_mv = errend*1000
print startup_us
print cm_error_end_mv
.endc
.end
