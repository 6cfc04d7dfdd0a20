* nerpipe stage

.subckt stage vinp vinn outp outn vrefp vrefn vcm ibias ph1 ph2 ph1e ph2e
+ a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd vss

* Summing nodes cross over: the p-side caps feed back from outp, so they sit on the inverting input.
xop sumn sump outp outn vcm ibias ph1 ph2 vdd vss opamp
xcore vinp vinn sump sumn outp outn vrefp vrefn vcm ph1 ph2 ph1e ph2e
+ a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd vss sccore


.ends stage
