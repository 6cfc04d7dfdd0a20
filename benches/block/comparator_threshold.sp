comparator threshold
.option method=gear reltol=1e-4
.param tstep=10n tramp={160*tstep}

* Supply the block and the references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.8
Vrefn vrefn 0 0.4
Vcm vcm 0 0.6
Vlast last_in 0 {vdd}
Rlast last_in last_h 1k

* Reset for one decision each 10 ns
Vrst rst_in 0 pulse(0 {vdd} 0 0.2n 0.2n 2.3n {tstep})
Rrst rst_in rst 200

* Ramp the inputs by 0.5 mV a decision through 1 kOhm
Vhp hp_in 0 pwl(0 {0.6+0.03} {tramp} {0.6+0.07})
Vhn hn_in 0 pwl(0 {0.6-0.03} {tramp} {0.6-0.07})
Vlp lp_in 0 pwl(0 {0.6-0.07} {tramp} {0.6-0.03})
Vln ln_in 0 pwl(0 {0.6+0.07} {tramp} {0.6+0.03})
Vzp zp_in 0 pwl(0 {0.6-0.02} {tramp} {0.6+0.02})
Vzn zn_in 0 pwl(0 {0.6+0.02} {tramp} {0.6-0.02})
Rhp hp_in hp 1k
Rhn hn_in hn 1k
Rlp lp_in lp 1k
Rln ln_in ln 1k
Rzp zp_in zp 1k
Rzn zn_in zn 1k

* Place comp_hi, comp_lo, and comp_hi with last high
Xhi hp hn vrefp vrefn vcm 0 rst outp_h outn_h vdd 0 comparator
Xlo lp ln vrefn vrefp vcm 0 rst outp_l outn_l vdd 0 comparator
Xzero zp zn vrefp vrefn vcm last_h rst outp_z outn_z vdd 0 comparator

* Load the outputs with refsel and wire
Cwh outp_h 0 10f
Cwhn outn_h 0 10f
Cwl outp_l 0 10f
Cwln outn_l 0 10f
Cwz outp_z 0 10f
Cwzn outn_z 0 10f

.tran 20p {tramp}

* Read the input at the first high decision
.meas tran thr_hi_mv find par('1000*(v(hp_in)-v(hn_in))') when v(outp_h)={vdd/2} rise=1 td=5n
.meas tran thr_lo_mv find par('1000*(v(lp_in)-v(ln_in))') when v(outp_l)={vdd/2} rise=1 td=5n
.meas tran thr_last_mv find par('1000*(v(zp_in)-v(zn_in))') when v(outp_z)={vdd/2} rise=1 td=5n
.end
