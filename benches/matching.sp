nerpipe set A/B matching from known digits

.include ../cells/stage.spice
.include ../cells/comparator.spice

.param vdd=1.2
.include stage_fixture.spice

* Held pixel, -0.255 V for the first sample and +0.05 V for the second
vinp vinp_src 0 pwl(0 0.4725 285n 0.4725 305n 0.6250)
vinn vinn_src 0 pwl(0 0.7275 285n 0.7275 305n 0.5750)

* Drive every control at the clock generator's timing, clock edges every 50 ns from 10 ns
* After each edge the comparators reset from 0.2 to 2.9 ns, the early phase falls at
* 10 ns and the main phase at 10.5 ns, the set controls and DAC selects follow 0.2 ns
* later, and the other phase rises at 12 ns with its controls at 12.2 ns.
*
* Half-phase      set A                    set B
* from 0          holds +0.155 V           samples
* 1  ph1          tracks                   amplifies, digit 0
* 2  ph2          amplifies, digit +1      samples
* 3  ph1          samples the pixel        amplifies, digit +1
* 4  ph2          holds                    samples
* 5  ph1          tracks                   amplifies, digit -1
* 6  ph2          amplifies, digit -1      samples
* 7  ph1          samples the pixel        amplifies, digit +1
* 8  ph2          holds                    samples
* 9  ph1          tracks                   amplifies, digit 0
* 10 ph2          amplifies, digit 0       is cleared
* 11 ph1          tracks                   amplifies zero, digit 0
* 12 ph2          amplifies, digit 0       samples
*
* Every offset doubles with each amplification, so each chain restarts from a hold
* before its residue can leave +-0.4 V, and the set B clear ends the last one.
vph1 ph1_src 0 pwl(0 0 22n 0 22.2n {vdd} 70.5n {vdd} 70.7n 0 122n 0 122.2n {vdd} 170.5n {vdd} 170.7n 0 222n 0 222.2n {vdd} 270.5n {vdd} 270.7n 0 322n 0 322.2n {vdd} 370.5n {vdd} 370.7n 0 422n 0 422.2n {vdd} 470.5n {vdd} 470.7n 0 522n 0 522.2n {vdd} 570.5n {vdd} 570.7n 0)
vph2 ph2_src 0 pwl(0 {vdd} 20.5n {vdd} 20.7n 0 72n 0 72.2n {vdd} 120.5n {vdd} 120.7n 0 172n 0 172.2n {vdd} 220.5n {vdd} 220.7n 0 272n 0 272.2n {vdd} 320.5n {vdd} 320.7n 0 372n 0 372.2n {vdd} 420.5n {vdd} 420.7n 0 472n 0 472.2n {vdd} 520.5n {vdd} 520.7n 0 572n 0 572.2n {vdd} 620.5n {vdd} 620.7n 0)
vph1e ph1e_src 0 pwl(0 0 22n 0 22.2n {vdd} 70n {vdd} 70.2n 0 122n 0 122.2n {vdd} 170n {vdd} 170.2n 0 222n 0 222.2n {vdd} 270n {vdd} 270.2n 0 322n 0 322.2n {vdd} 370n {vdd} 370.2n 0 422n 0 422.2n {vdd} 470n {vdd} 470.2n 0 522n 0 522.2n {vdd} 570n {vdd} 570.2n 0)
vph2e ph2e_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 72n 0 72.2n {vdd} 120n {vdd} 120.2n 0 172n 0 172.2n {vdd} 220n {vdd} 220.2n 0 272n 0 272.2n {vdd} 320n {vdd} 320.2n 0 372n 0 372.2n {vdd} 420n {vdd} 420.2n 0 472n 0 472.2n {vdd} 520n {vdd} 520.2n 0 572n 0 572.2n {vdd} 620n {vdd} 620.2n 0)
vasmp a_smp_src 0 pwl(0 0 122.2n 0 122.4n {vdd} 170.7n {vdd} 170.9n 0 322.2n 0 322.4n {vdd} 370.7n {vdd} 370.9n 0)
vacso a_cso_src 0 pwl(0 {vdd} 20.7n {vdd} 20.9n 0 22.2n 0 22.4n {vdd} 70.7n {vdd} 70.9n 0 172.2n 0 172.4n {vdd} 220.7n {vdd} 220.9n 0 222.2n 0 222.4n {vdd} 270.7n {vdd} 270.9n 0 372.2n 0 372.4n {vdd} 420.7n {vdd} 420.9n 0 422.2n 0 422.4n {vdd} 470.7n {vdd} 470.9n 0 522.2n 0 522.4n {vdd} 570.7n {vdd} 570.9n 0)
vacfo a_cfo_src 0 pwl(0 {vdd} 20.7n {vdd} 20.9n 0 22.2n 0 22.4n {vdd} 70.7n {vdd} 70.9n 0 72.2n 0 72.4n {vdd} 120.7n {vdd} 120.9n 0 172.2n 0 172.4n {vdd} 220.7n {vdd} 220.9n 0 222.2n 0 222.4n {vdd} 270.7n {vdd} 270.9n 0 272.2n 0 272.4n {vdd} 320.7n {vdd} 320.9n 0 372.2n 0 372.4n {vdd} 420.7n {vdd} 420.9n 0 422.2n 0 422.4n {vdd} 470.7n {vdd} 470.9n 0 472.2n 0 472.4n {vdd} 520.7n {vdd} 520.9n 0 522.2n 0 522.4n {vdd} 570.7n {vdd} 570.9n 0 572.2n 0 572.4n {vdd} 620.7n {vdd} 620.9n 0)
varp a_rp_src 0 pwl(0 0 72.2n 0 72.4n {vdd} 120.7n {vdd} 120.9n 0)
varc a_rc_src 0 pwl(0 0 472.2n 0 472.4n {vdd} 520.7n {vdd} 520.9n 0 572.2n 0 572.4n {vdd} 620.7n {vdd} 620.9n 0)
varn a_rn_src 0 pwl(0 0 272.2n 0 272.4n {vdd} 320.7n {vdd} 320.9n 0)
vbcso b_cso_src 0 pwl(0 {vdd} 20.7n {vdd} 20.9n 0 72.2n 0 72.4n {vdd} 120.7n {vdd} 120.9n 0 172.2n 0 172.4n {vdd} 220.7n {vdd} 220.9n 0 272.2n 0 272.4n {vdd} 320.7n {vdd} 320.9n 0 372.2n 0 372.4n {vdd} 420.7n {vdd} 420.9n 0 572.2n 0 572.4n {vdd} 620.7n {vdd} 620.9n 0)
vbcfo b_cfo_src 0 pwl(0 {vdd} 20.7n {vdd} 20.9n 0 22.2n 0 22.4n {vdd} 70.7n {vdd} 70.9n 0 72.2n 0 72.4n {vdd} 120.7n {vdd} 120.9n 0 122.2n 0 122.4n {vdd} 170.7n {vdd} 170.9n 0 172.2n 0 172.4n {vdd} 220.7n {vdd} 220.9n 0 222.2n 0 222.4n {vdd} 270.7n {vdd} 270.9n 0 272.2n 0 272.4n {vdd} 320.7n {vdd} 320.9n 0 322.2n 0 322.4n {vdd} 370.7n {vdd} 370.9n 0 372.2n 0 372.4n {vdd} 420.7n {vdd} 420.9n 0 422.2n 0 422.4n {vdd} 470.7n {vdd} 470.9n 0 522.2n 0 522.4n {vdd} 570.7n {vdd} 570.9n 0 572.2n 0 572.4n {vdd} 620.7n {vdd} 620.9n 0)
vbclr b_clr_src 0 pwl(0 0 472.2n 0 472.4n {vdd} 520.7n {vdd} 520.9n 0)
vbrp b_rp_src 0 pwl(0 0 122.2n 0 122.4n {vdd} 170.7n {vdd} 170.9n 0 322.2n 0 322.4n {vdd} 370.7n {vdd} 370.9n 0)
vbrc b_rc_src 0 pwl(0 0 22.2n 0 22.4n {vdd} 70.7n {vdd} 70.9n 0 422.2n 0 422.4n {vdd} 470.7n {vdd} 470.9n 0 522.2n 0 522.4n {vdd} 570.7n {vdd} 570.9n 0)
vbrn b_rn_src 0 pwl(0 0 222.2n 0 222.4n {vdd} 270.7n {vdd} 270.9n 0)
vrst comp_rst_src 0 pwl(0 0 10.2n 0 10.4n {vdd} 12.7n {vdd} 12.9n 0 60.2n 0 60.4n {vdd} 62.7n {vdd} 62.9n 0 110.2n 0 110.4n {vdd} 112.7n {vdd} 112.9n 0 160.2n 0 160.4n {vdd} 162.7n {vdd} 162.9n 0 210.2n 0 210.4n {vdd} 212.7n {vdd} 212.9n 0 260.2n 0 260.4n {vdd} 262.7n {vdd} 262.9n 0 310.2n 0 310.4n {vdd} 312.7n {vdd} 312.9n 0 360.2n 0 360.4n {vdd} 362.7n {vdd} 362.9n 0 410.2n 0 410.4n {vdd} 412.7n {vdd} 412.9n 0 460.2n 0 460.4n {vdd} 462.7n {vdd} 462.9n 0 510.2n 0 510.4n {vdd} 512.7n {vdd} 512.9n 0 560.2n 0 560.4n {vdd} 562.7n {vdd} 562.9n 0 610.2n 0 610.4n {vdd} 612.7n {vdd} 612.9n 0)

.save v(outp) v(outn) v(ph1) v(ph2) v(ph1e) v(ph2e) v(comp_rst) v(a_cso) v(b_cso) v(b_clr)
+ v(a_rp) v(a_rc) v(a_rn) v(b_rp) v(b_rc) v(b_rn)

.control
set wr_singlescale
set wr_vecnames

* Run the sequence, with steps of at most 2 ns where nothing switches
tran 0.1n 611n 0 2n
let vout = v(outp) - v(outn)
let rst = v(comp_rst)
wrdata match.txt vout ph1 ph2 ph1e ph2e rst a_cso b_cso b_clr a_rp a_rc a_rn b_rp b_rc b_rn

* Count the Newton iterations and time points
rusage totiter tranpoints accept
.endc

.end
