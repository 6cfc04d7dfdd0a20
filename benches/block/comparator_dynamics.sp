comparator decision delay, kickback and power
.option method=gear reltol=1e-4
.param tper=50n

* Supply the blocks and the references
Vdd vdd 0 {vdd}
Vddk vddk 0 {vdd}
Vrefp vrefp 0 0.8
Vrefn vrefn 0 0.4
Vcm vcm 0 0.6
Vlast last_in 0 {vdd}
Rlast last_in last_h 1k

* Reset at each clock edge for 2.5 ns
Vrst rst_in 0 pulse(0 {vdd} 0 0.2n 0.2n 2.3n {tper})
Rrst rst_in rst 200

* Flip a 2 mV input between decisions, threshold 0
Vsp sp_in 0 pulse(0.601 0.599 25n 0.2n 0.2n {tper-0.2n} {2*tper})
Vsn sn_in 0 pulse(0.599 0.601 25n 0.2n 0.2n {tper-0.2n} {2*tper})
Rsp sp_in sp 1k
Rsn sn_in sn 1k
Xsmall sp sn vrefp vrefn vcm last_h rst outp_s outn_s vdd 0 comparator

* Flip a full-scale input, comp_hi
Vbp bp_in 0 pulse(0.8 0.4 25n 0.2n 0.2n {tper-0.2n} {2*tper})
Vbn bn_in 0 pulse(0.4 0.8 25n 0.2n 0.2n {tper-0.2n} {2*tper})
Rbp bp_in bp 1k
Rbn bn_in bn 1k
Xlarge bp bn vrefp vrefn vcm 0 rst outp_b outn_b vdd 0 comparator

* Hold one input on both comparators, both deciding high
Vkp kp_in 0 0.7
Vkn kn_in 0 0.5
Rkp kp_in kp 1k
Rkn kn_in kn 1k
Xhi kp kn vrefp vrefn vcm 0 rst outp_h outn_h vddk 0 comparator
Xlo kp kn vrefn vrefp vcm 0 rst outp_l outn_l vddk 0 comparator

* Ramp inp by 10 mV over 5 ns while latched
Vcp cp 0 pwl(0 0.62 130n 0.62 135n 0.63)
Vcn cn 0 0.6
Xcin cp cn vrefp vrefn vcm last_h rst outp_c outn_c vdd 0 comparator
Cwc outp_c 0 10f
Cwcn outn_c 0 10f

* Load the outputs with refsel and wire
Cws outp_s 0 10f
Cwsn outn_s 0 10f
Cwb outp_b 0 10f
Cwbn outn_b 0 10f
Cwh outp_h 0 10f
Cwhn outn_h 0 10f
Cwl outp_l 0 10f
Cwln outn_l 0 10f

.tran 10p {4*tper+1n}

* Time the latched decision after rst falls
.meas tran t_small_rise trig v(rst) val={vdd/2} fall=3 targ v(outp_s) val={vdd/2} rise=1 td={2*tper}
.meas tran t_small_fall trig v(rst) val={vdd/2} fall=4 targ v(outp_s) val={vdd/2} fall=1 td={3*tper}
.meas tran t_large_rise trig v(rst) val={vdd/2} fall=3 targ v(outp_b) val={vdd/2} rise=1 td={2*tper}
.meas tran t_large_fall trig v(rst) val={vdd/2} fall=4 targ v(outp_b) val={vdd/2} fall=1 td={3*tper}
.meas tran delay_ns param='1e9*max(max(t_small_rise,t_small_fall),max(t_large_rise,t_large_fall))'

* Measure the kickback through 1 kOhm
.meas tran kp_max max v(kp) from={2*tper} to={4*tper}
.meas tran kp_min min v(kp) from={2*tper} to={4*tper}
.meas tran kd_max max par('v(kp)-v(kn)') from={2*tper} to={4*tper}
.meas tran kd_min min par('v(kp)-v(kn)') from={2*tper} to={4*tper}
.meas tran kick_cm_mv param='1000*max(kp_max-0.7,0.7-kp_min)'
.meas tran kick_diff_mv param='1000*max(kd_max-0.2,0.2-kd_min)'
.meas tran qkp integ i(Vkp) from={2*tper} to={2*tper+10n}
.meas tran qkn integ i(Vkn) from={2*tper} to={2*tper+10n}
.meas tran kick_net_diff_fc param='1e15*abs(qkp-qkn)'
.meas tran kick_net_cm_fc param='0.5e15*abs(qkp+qkn)'

* Derive the input capacitance
.meas tran icin avg i(Vcp) from=131n to=134n
.meas tran cin_ff param='1e15*abs(icin)*5n/10m'

* Check that a repeated decision holds the outputs
.meas tran hp_min min v(outp_h) from={2*tper} to={4*tper}
.meas tran hn_max max v(outn_h) from={2*tper} to={4*tper}
.meas tran held_glitch_mv param='1000*max(vdd-hp_min,hn_max)'

* Measure the power of both comparators at 20 M decisions/s each
.meas tran ik avg i(Vddk) from={2*tper} to={4*tper}
.meas tran power_uw param='-1e6*ik*vdd'
.end
