Opamp input-referred noise

* Start the operating point from gmin stepping, with a 1 TOhm shunt on every
* node, so that the servo loops do not swing the first Newton steps.
.option rshunt=1e12 noopiter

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

* Supplies and phases
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd ibias 10u
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0

* Close the loops at DC only, through 1 MH: the inputs at vcm plus the
* differential feedback, and the output common mode by a source on cmfb
Edp dp 0 vol='0.6+0.5*(v(outn)-v(outp))'
Edn dn 0 vol='0.6-0.5*(v(outn)-v(outp))'
Ldp dp inp 1e6
Ldn dn inn 1e6
Cip inp vin 1
Vin vin 0 dc 0 ac 1m
Cin inn 0 1
Es sv 0 vol='v(xdut.cmref)+5*(0.5*(v(outp)+v(outn))-0.6)'
Ls sv xdut.cmfb 1e6

* Opamp open loop, CMFB frozen in ph1
XDUT inp inn outp outn vcm ibias ph1 ph2 vdd 0 opamp
XLP outp vcm 0 out_load
XLN outn vcm 0 out_load

.control
noise v(outp,outn) vin dec 20 10k 100meg
setplot noise1
let vn = inoise_spectrum
* 20 points a decade from 10 kHz: index 20 is 100 kHz, 40 is 1 MHz, 60 is 10 MHz
let noise_100k_nv = vn[20]*1e9
let noise_1m_nv = vn[40]*1e9
let noise_10m_nv = vn[60]*1e9
let check_mhz = frequency[40]/1e6
print check_mhz
print noise_100k_nv
print noise_1m_nv
print noise_10m_nv
.endc
.end
