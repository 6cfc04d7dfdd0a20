sccore switch resistance and node capacitance

* Hold supplies, references and the opamp side
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6 ac 0
Vrefp vrefp 0 0.8 ac 0
Vrefn vrefn 0 0.4
Vinp vinp 0 0.6
Vinn vinn 0 0.6
Voutp outp 0 0.6
Voutn outn 0 0.6
Vsump sump 0 0.6 ac 0
Vsumn sumn 0 0.6 ac 0

* Hold the controls low, altered between analyses
Vph1 ph1 0 0
Vph2 ph2 0 0
Vph1e ph1e 0 0
Vph2e ph2e 0 0
Va_smp a_smp 0 0
Va_cso a_cso 0 0
Va_cfo a_cfo 0 0
Va_rp a_rp 0 0
Va_rc a_rc 0 0
Va_rn a_rn 0 0
Vb_cso b_cso 0 0
Vb_cfo b_cfo 0 0
Vb_clr b_clr 0 0
Vb_rp b_rp 0 0
Vb_rc b_rc 0 0
Vb_rn b_rn 0 0

Xdut vinp vinn sump sumn outp outn vrefp vrefn vcm ph1 ph2 ph1e ph2e a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd 0 sccore

* Place four units, the nominal load of one top plate
Vref4 cref 0 0 ac 1
XCR1 cref 0 cap_cmim w=6u l=6u
XCR2 cref 0 cap_cmim w=6u l=6u
XCR3 cref 0 cap_cmim w=6u l=6u
XCR4 cref 0 cap_cmim w=6u l=6u

* Put 1 mV across one switch of each kind
Vsweep level 0 0.6
Vtop ttop level 1m
Vsum tsum level 1m
Vout tout level 1m
Vref tref level 1m
XSW_TOP ttop level vdd 0 vdd 0 sc_tg_top
XSW_SUM tsum level vdd 0 vdd 0 sc_tg_sum
XSW_OUT tout level vdd 0 vdd 0 sc_tg_out
XSW_REF tref level vdd 0 vdd 0 sc_tg_ref

* Shunt every node with 1 TOhm, because the floating switch nodes sent the
* operating point to its transient fallback away from tt
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vdd) i(Vph1e) i(Va_cso) i(Vtop) i(Vsum) i(Vout) i(Vref) i(Vsump) i(Vsumn) i(Vcm) i(Vrefp) i(Vref4)

* Sweep on-resistance over the signal range
dc Vsweep 0.3 0.9 0.05
let rtop = -1m/i(Vtop)
let rsum = -1m/i(Vsum)
let rout = -1m/i(Vout)
let rref = -1m/i(Vref)
meas dc ron_top_06 find rtop at=0.6
meas dc ron_sum_06 find rsum at=0.6
meas dc ron_out_max max rout from=0.35 to=0.85
meas dc ron_ref_04 find rref at=0.4
meas dc ron_ref_06 find rref at=0.6
meas dc ron_ref_08 find rref at=0.8
let ron_ref_max = max(ron_ref_04, max(ron_ref_06, ron_ref_08))
print ron_top_06 ron_sum_06 ron_out_max ron_ref_04 ron_ref_06 ron_ref_08
let hi = v(vdd)[0]
set vhi = "$&hi"
set rtop = "$&ron_top_06"
set rsum = "$&ron_sum_06"
set rout = "$&ron_out_max"
set rref = "$&ron_ref_max"

* Read the nominal four-unit load, capacitances in fF at 1 MHz
ac lin 1 1meg 1meg
let c = abs(imag(i(Vref4)))/6.2832e-9
set c4 = "$&c"

* Read the summing nodes with neither set attached
alter Vsump ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vsump)))/6.2832e-9
set sump_off = "$&c"
alter Vsump ac=0
alter Vsumn ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vsumn)))/6.2832e-9
set sumn_off = "$&c"
alter Vsumn ac=0

* Attach set A as when amplifying, set B sampling
alter Vph2 dc=$vhi
alter Va_cfo dc=$vhi
alter Va_rc dc=$vhi
alter Vph2e dc=$vhi
alter Vb_cso dc=$vhi
alter Vb_cfo dc=$vhi
alter Vsump ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vsump)))/6.2832e-9
set sump_a = "$&c"
alter Vsump ac=0
alter Vsumn ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vsumn)))/6.2832e-9
set sumn_a = "$&c"
alter Vsumn ac=0
alter Vph2 dc=0
alter Va_cfo dc=0
alter Va_rc dc=0
alter Vph2e dc=0
alter Vb_cso dc=0
alter Vb_cfo dc=0

* Attach set B as when amplifying, set A sampling
alter Vph1 dc=$vhi
alter Vb_cfo dc=$vhi
alter Vb_rc dc=$vhi
alter Vph1e dc=$vhi
alter Va_cso dc=$vhi
alter Va_cfo dc=$vhi
alter Vsump ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vsump)))/6.2832e-9
set sump_b = "$&c"
alter Vsump ac=0
alter Vsumn ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vsumn)))/6.2832e-9
set sumn_b = "$&c"
alter Vsumn ac=0
alter Vph1 dc=0
alter Vb_cfo dc=0
alter Vb_rc dc=0

* Read the top plate of set A through vcm, sampling against held bottoms
alter Vcm ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vcm)))/6.2832e-9
set cvcm_on = "$&c"
alter Vph1e dc=0
ac lin 1 1meg 1meg
let c = abs(imag(i(Vcm)))/6.2832e-9
set cvcm_off = "$&c"
alter Vcm ac=0
alter Va_cso dc=0
alter Va_cfo dc=0

* Read the sampling-capacitor bottom through vrefp, top plate on vcm
alter Vph1e dc=$vhi
alter Vrefp ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vrefp)))/6.2832e-9
set cref_off = "$&c"
alter Va_rp dc=$vhi
ac lin 1 1meg 1meg
let c = abs(imag(i(Vrefp)))/6.2832e-9
set cref_on = "$&c"

* Read the input capacitance of the largest and a small control driver
alter Vrefp ac=0
alter Va_rp dc=0
alter Vph1e dc=0
alter Vph1e ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Vph1e)))/6.2832e-9
set cin_big = "$&c"
alter Vph1e ac=0
alter Va_cso ac=1
ac lin 1 1meg 1meg
let c = abs(imag(i(Va_cso)))/6.2832e-9
set cin_small = "$&c"

* Report capacitances and the A/B difference of the top-plate parasitic
let c4_ff = $c4
let sump_off_ff = $sump_off
let sumn_off_ff = $sumn_off
let sump_a_ff = $sump_a
let sump_b_ff = $sump_b
let sumn_a_ff = $sumn_a
let sumn_b_ff = $sumn_b
let top_par_a_ff = $sump_a - $c4
let top_par_b_ff = $sump_b - $c4
let top_par_diff_ff = $sump_a - $sump_b
let top_par_diff_n_ff = $sumn_a - $sumn_b
let ctop_ff = ($cvcm_on - $cvcm_off)/2
let cbot_ff = $cref_on - $cref_off
let cin_ph1e_ff = $cin_big
let cin_a_cso_ff = $cin_small
print c4_ff sump_off_ff sumn_off_ff sump_a_ff sump_b_ff sumn_a_ff sumn_b_ff
print top_par_a_ff top_par_b_ff top_par_diff_ff top_par_diff_n_ff ctop_ff cbot_ff cin_ph1e_ff cin_a_cso_ff

* Report time constants at the worst level, summing node with 30 fF of opamp input
let rc_top_ns = $rtop*ctop_ff*1e-6
let rc_out_ns = $rout*cbot_ff*1e-6
let rc_ref_ns = $rref*cbot_ff*1e-6
let rc_sum_ns = $rsum*($sump_off + 30)*1e-6
print rc_top_ns rc_out_ns rc_ref_ns rc_sum_ns
.endc
.end
