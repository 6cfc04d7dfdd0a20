nerpipe set A/B matching from known digits

.include ../cells/stage.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/refsel.spice

.param vdd=1.2
.include clocked_fixture.spice

* Held pixel, -0.255 V for the first sample and +0.05 V for the second
vinp vinp_src 0 pwl(0 0.4725 285n 0.4725 305n 0.6250)
vinn vinn_src 0 pwl(0 0.7275 285n 0.7275 305n 0.5750)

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

* Clock through 50 Ohm with 0.2 ns edges, rising at 10 ns to start half-phase 1
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50

* Change the logic levels 5 ns after their clock edges, sample and last after rising
* edges and hold and clear after falling ones. The logic is clocked by clk_logic, about
* 4 ns after each edge, and its bridges add 1 ns.
vsample sample 0 pwl(0 0 115n 0 115.2n {vdd} 215n {vdd} 215.2n 0 315n 0 315.2n {vdd} 415n {vdd} 415.2n 0)
vhold hold 0 pwl(0 {vdd} 65n {vdd} 65.2n 0 165n 0 165.2n {vdd} 265n {vdd} 265.2n 0 365n 0 365.2n {vdd} 465n {vdd} 465.2n 0)
vclear clear 0 pwl(0 0 465n 0 465.2n {vdd} 565n {vdd} 565.2n 0)
vlast last 0 pwl(0 0 415n 0 415.2n {vdd} 515n {vdd} 515.2n 0)

* Force each half-phase's digit 3 ns after the edge that starts it, where the comparators decide
* Digit +1 is hi and lo, 0 is lo alone, and -1 is neither. The reference select latches
* the digit when the next main phase rises and ignores it while set A holds.
vforcehi force_hi 0 pwl(0 0 63n 0 63.2n {vdd} 163n {vdd} 163.2n 0 313n 0 313.2n {vdd} 363n {vdd} 363.2n 0)
vforcelo force_lo 0 pwl(0 {vdd} 213n {vdd} 213.2n 0 313n 0 313.2n {vdd})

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
