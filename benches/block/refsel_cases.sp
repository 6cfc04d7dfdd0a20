refsel cases
.option method=gear reltol=1e-4

* Supply the block
Vdd vdd 0 {vdd}

* Drive the phases as the clock generator does, 100 ns clock
Vph1 ph1_in 0 pwl(0n 0 12n 0 12.2n {vdd} 60.5n {vdd} 60.7n 0 112n 0 112.2n {vdd} 160.5n {vdd} 160.7n 0 212n 0 212.2n {vdd} 260.5n {vdd} 260.7n 0 312n 0 312.2n {vdd} 360.5n {vdd} 360.7n 0 412n 0 412.2n {vdd} 460.5n {vdd} 460.7n 0 512n 0 512.2n {vdd} 560.5n {vdd} 560.7n 0 612n 0 612.2n {vdd} 660.5n {vdd} 660.7n 0)
Vph2 ph2_in 0 pwl(0n {vdd} 10.5n {vdd} 10.7n 0 62n 0 62.2n {vdd} 110.5n {vdd} 110.7n 0 162n 0 162.2n {vdd} 210.5n {vdd} 210.7n 0 262n 0 262.2n {vdd} 310.5n {vdd} 310.7n 0 362n 0 362.2n {vdd} 410.5n {vdd} 410.7n 0 462n 0 462.2n {vdd} 510.5n {vdd} 510.7n 0 562n 0 562.2n {vdd} 610.5n {vdd} 610.7n 0 662n 0 662.2n {vdd})

* Change the decisions 4.5 ns and the logic 7 ns after each clock edge
Vhi hi_in 0 pwl(0n 0 4.5n 0 4.7n {vdd} 154.5n {vdd} 154.7n 0 354.5n 0 354.7n {vdd} 504.5n {vdd} 504.7n 0)
Vlo lo_in 0 pwl(0n 0 4.5n 0 4.7n {vdd} 254.5n {vdd} 254.7n 0 454.5n 0 454.7n {vdd} 504.5n {vdd} 504.7n 0 654.5n 0 654.7n {vdd})
Vsmp smp_in 0 pwl(0n 0 7n 0 7.2n {vdd} 107n {vdd} 107.2n 0 507n 0 507.2n {vdd} 607n {vdd} 607.2n 0)
Vhld hld_in 0 pwl(0n 0 57n 0 57.2n {vdd} 157n {vdd} 157.2n 0 557n 0 557.2n {vdd} 657n {vdd} 657.2n 0)
Rph1 ph1_in ph1 200
Rph2 ph2_in ph2 200
Rdec_hi hi_in dec_hi 200
Rdec_lo lo_in dec_lo 200
Rsample smp_in sample 200
Rhold hld_in hold 200

Xdut dec_hi dec_lo ph1 ph2 sample hold a_rp a_rc a_rn b_rp b_rc b_rn dec_a_hi dec_a_lo dec_b_hi dec_b_lo vdd 0 refsel

* Load the selects with switch drivers, 10 fF of gate and 15 fF of wire
Cwa_rp a_rp 0 45f
Cwa_rc a_rc 0 45f
Cwa_rn a_rn 0 45f
Cwb_rp b_rp 0 45f
Cwb_rc b_rc 0 45f
Cwb_rn b_rn 0 45f

* Load the latch outputs with 15 fF of wire and logic
Cwdec_a_hi dec_a_hi 0 15f
Cwdec_a_lo dec_a_lo 0 15f
Cwdec_b_hi dec_b_hi 0 15f
Cwdec_b_lo dec_b_lo 0 15f

.tran 20p 700n

* Read the selects in the middle of each phase, the latches at clk_logic
.meas tran b_rp_36 find v(b_rp) at=36n
.meas tran b_rc_36 find v(b_rc) at=36n
.meas tran b_rn_36 find v(b_rn) at=36n
.meas tran a_rp_86 find v(a_rp) at=86n
.meas tran a_rc_86 find v(a_rc) at=86n
.meas tran a_rn_86 find v(a_rn) at=86n
.meas tran dec_b_hi_7 find v(dec_b_hi) at=7n
.meas tran dec_b_lo_7 find v(dec_b_lo) at=7n
.meas tran dec_a_hi_57 find v(dec_a_hi) at=57n
.meas tran dec_a_lo_57 find v(dec_a_lo) at=57n
.meas tran b_rp_136 find v(b_rp) at=136n
.meas tran b_rc_136 find v(b_rc) at=136n
.meas tran b_rn_136 find v(b_rn) at=136n
.meas tran a_rp_186 find v(a_rp) at=186n
.meas tran a_rc_186 find v(a_rc) at=186n
.meas tran a_rn_186 find v(a_rn) at=186n
.meas tran dec_b_hi_107 find v(dec_b_hi) at=107n
.meas tran dec_b_lo_107 find v(dec_b_lo) at=107n
.meas tran dec_a_hi_157 find v(dec_a_hi) at=157n
.meas tran dec_a_lo_157 find v(dec_a_lo) at=157n
.meas tran b_rp_236 find v(b_rp) at=236n
.meas tran b_rc_236 find v(b_rc) at=236n
.meas tran b_rn_236 find v(b_rn) at=236n
.meas tran a_rp_286 find v(a_rp) at=286n
.meas tran a_rc_286 find v(a_rc) at=286n
.meas tran a_rn_286 find v(a_rn) at=286n
.meas tran dec_b_hi_207 find v(dec_b_hi) at=207n
.meas tran dec_b_lo_207 find v(dec_b_lo) at=207n
.meas tran dec_a_hi_257 find v(dec_a_hi) at=257n
.meas tran dec_a_lo_257 find v(dec_a_lo) at=257n
.meas tran b_rp_336 find v(b_rp) at=336n
.meas tran b_rc_336 find v(b_rc) at=336n
.meas tran b_rn_336 find v(b_rn) at=336n
.meas tran a_rp_386 find v(a_rp) at=386n
.meas tran a_rc_386 find v(a_rc) at=386n
.meas tran a_rn_386 find v(a_rn) at=386n
.meas tran dec_b_hi_307 find v(dec_b_hi) at=307n
.meas tran dec_b_lo_307 find v(dec_b_lo) at=307n
.meas tran dec_a_hi_357 find v(dec_a_hi) at=357n
.meas tran dec_a_lo_357 find v(dec_a_lo) at=357n
.meas tran b_rp_436 find v(b_rp) at=436n
.meas tran b_rc_436 find v(b_rc) at=436n
.meas tran b_rn_436 find v(b_rn) at=436n
.meas tran a_rp_486 find v(a_rp) at=486n
.meas tran a_rc_486 find v(a_rc) at=486n
.meas tran a_rn_486 find v(a_rn) at=486n
.meas tran dec_b_hi_407 find v(dec_b_hi) at=407n
.meas tran dec_b_lo_407 find v(dec_b_lo) at=407n
.meas tran dec_a_hi_457 find v(dec_a_hi) at=457n
.meas tran dec_a_lo_457 find v(dec_a_lo) at=457n
.meas tran b_rp_536 find v(b_rp) at=536n
.meas tran b_rc_536 find v(b_rc) at=536n
.meas tran b_rn_536 find v(b_rn) at=536n
.meas tran a_rp_586 find v(a_rp) at=586n
.meas tran a_rc_586 find v(a_rc) at=586n
.meas tran a_rn_586 find v(a_rn) at=586n
.meas tran dec_b_hi_507 find v(dec_b_hi) at=507n
.meas tran dec_b_lo_507 find v(dec_b_lo) at=507n
.meas tran dec_a_hi_557 find v(dec_a_hi) at=557n
.meas tran dec_a_lo_557 find v(dec_a_lo) at=557n
.meas tran b_rp_636 find v(b_rp) at=636n
.meas tran b_rc_636 find v(b_rc) at=636n
.meas tran b_rn_636 find v(b_rn) at=636n
.meas tran a_rp_686 find v(a_rp) at=686n
.meas tran a_rc_686 find v(a_rc) at=686n
.meas tran a_rn_686 find v(a_rn) at=686n
.meas tran dec_b_hi_607 find v(dec_b_hi) at=607n
.meas tran dec_b_lo_607 find v(dec_b_lo) at=607n
.meas tran dec_a_hi_657 find v(dec_a_hi) at=657n
.meas tran dec_a_lo_657 find v(dec_a_lo) at=657n

* Count the wrong levels
.meas tran wrong0 param='(b_rp_36>vdd/2)+(b_rc_36<vdd/2)+(b_rn_36>vdd/2)+(a_rp_86>vdd/2)+(a_rc_86>vdd/2)+(a_rn_86>vdd/2)+(dec_b_hi_7<vdd/2)+(dec_b_lo_7<vdd/2)+(dec_a_hi_57<vdd/2)+(dec_a_lo_57<vdd/2)+(b_rp_136<vdd/2)+(b_rc_136>vdd/2)'
.meas tran wrong1 param='(b_rn_136>vdd/2)+(a_rp_186>vdd/2)+(a_rc_186<vdd/2)+(a_rn_186>vdd/2)+(dec_b_hi_107<vdd/2)+(dec_b_lo_107<vdd/2)+(dec_a_hi_157>vdd/2)+(dec_a_lo_157<vdd/2)+(b_rp_236>vdd/2)+(b_rc_236<vdd/2)+(b_rn_236>vdd/2)+(a_rp_286>vdd/2)'
.meas tran wrong2 param='(a_rc_286>vdd/2)+(a_rn_286<vdd/2)+(dec_b_hi_207>vdd/2)+(dec_b_lo_207<vdd/2)+(dec_a_hi_257>vdd/2)+(dec_a_lo_257>vdd/2)+(b_rp_336>vdd/2)+(b_rc_336>vdd/2)+(b_rn_336<vdd/2)+(a_rp_386<vdd/2)+(a_rc_386>vdd/2)+(a_rn_386>vdd/2)'
.meas tran wrong3 param='(dec_b_hi_307>vdd/2)+(dec_b_lo_307>vdd/2)+(dec_a_hi_357<vdd/2)+(dec_a_lo_357>vdd/2)+(b_rp_436<vdd/2)+(b_rc_436>vdd/2)+(b_rn_436>vdd/2)+(a_rp_486<vdd/2)+(a_rc_486>vdd/2)+(a_rn_486>vdd/2)+(dec_b_hi_407<vdd/2)+(dec_b_lo_407>vdd/2)'
.meas tran wrong4 param='(dec_a_hi_457<vdd/2)+(dec_a_lo_457<vdd/2)+(b_rp_536>vdd/2)+(b_rc_536<vdd/2)+(b_rn_536>vdd/2)+(a_rp_586>vdd/2)+(a_rc_586>vdd/2)+(a_rn_586>vdd/2)+(dec_b_hi_507>vdd/2)+(dec_b_lo_507>vdd/2)+(dec_a_hi_557>vdd/2)+(dec_a_lo_557>vdd/2)'
.meas tran wrong5 param='(b_rp_636>vdd/2)+(b_rc_636>vdd/2)+(b_rn_636<vdd/2)+(a_rp_686>vdd/2)+(a_rc_686<vdd/2)+(a_rn_686>vdd/2)+(dec_b_hi_607>vdd/2)+(dec_b_lo_607>vdd/2)+(dec_a_hi_657>vdd/2)+(dec_a_lo_657<vdd/2)'
.meas tran wrong_levels param='wrong0+wrong1+wrong2+wrong3+wrong4+wrong5'

* Find any overlap of two selects of one set, or a select high while its phase is low
.meas tran ovl_a max par('max(max(min(v(a_rp),v(a_rc)),min(v(a_rp),v(a_rn))),min(v(a_rc),v(a_rn)))') from=1n
.meas tran ovl_b max par('max(max(min(v(b_rp),v(b_rc)),min(v(b_rp),v(b_rn))),min(v(b_rc),v(b_rn)))') from=1n
.meas tran overlap_v param='max(ovl_a,ovl_b)'
.meas tran idle_a0 max par('v(a_rp)+v(a_rc)+v(a_rn)') from=11.5n to=62n
.meas tran idle_b0 max par('v(b_rp)+v(b_rc)+v(b_rn)') from=61.5n to=112n
.meas tran idle_a1 max par('v(a_rp)+v(a_rc)+v(a_rn)') from=111.5n to=162n
.meas tran idle_b1 max par('v(b_rp)+v(b_rc)+v(b_rn)') from=161.5n to=212n
.meas tran idle_a2 max par('v(a_rp)+v(a_rc)+v(a_rn)') from=211.5n to=262n
.meas tran idle_b2 max par('v(b_rp)+v(b_rc)+v(b_rn)') from=261.5n to=312n
.meas tran idle_a3 max par('v(a_rp)+v(a_rc)+v(a_rn)') from=311.5n to=362n
.meas tran idle_b3 max par('v(b_rp)+v(b_rc)+v(b_rn)') from=361.5n to=412n
.meas tran idle_a4 max par('v(a_rp)+v(a_rc)+v(a_rn)') from=411.5n to=462n
.meas tran idle_b4 max par('v(b_rp)+v(b_rc)+v(b_rn)') from=461.5n to=512n
.meas tran idle_a5 max par('v(a_rp)+v(a_rc)+v(a_rn)') from=511.5n to=562n
.meas tran idle_b5 max par('v(b_rp)+v(b_rc)+v(b_rn)') from=561.5n to=612n
.meas tran idle_a6 max par('v(a_rp)+v(a_rc)+v(a_rn)') from=611.5n to=662n
.meas tran idle_b6 max par('v(b_rp)+v(b_rc)+v(b_rn)') from=661.5n to=699n
.meas tran idle_max_v param='max(idle_a0,max(idle_a1,max(idle_a2,max(idle_a3,max(idle_a4,max(idle_a5,max(idle_a6,max(idle_b0,max(idle_b1,max(idle_b2,max(idle_b3,max(idle_b4,max(idle_b5,idle_b6)))))))))))))'

* Time the selects after the phases
.meas tran t_arc_off trig v(ph2) val={vdd/2} fall=3 targ v(a_rc) val={vdd/2} fall=1
.meas tran t_brp_off trig v(ph1) val={vdd/2} fall=2 targ v(b_rp) val={vdd/2} fall=1
.meas tran t_arc_on trig v(ph2) val={vdd/2} rise=2 targ v(a_rc) val={vdd/2} rise=1
.meas tran select_delay_ns param='1e9*max(max(t_arc_off,t_brp_off),t_arc_on)'

* Measure the power
.meas tran idd avg i(Vdd) from=0 to=700n
.meas tran power_uw param='-1e6*idd*vdd'
.end
