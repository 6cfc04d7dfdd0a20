comp_hi's threshold through the last decision pair
* d7 is decided at the start of HP9 with the +Vref/4 threshold, and b8 at the
* start of HP10 with a threshold of 0. last is driven here on the very clock
* edge that starts HP9, the earliest that the logic could move it, so that a
* reference pair switched by last alone would decide d7 at 0.
.option method=gear reltol=1e-4

* Supply, references and common mode through their source impedances
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 0.8
Rrefp vrefp_src vrefp 20
Crefp vrefp 0 100p
Vrefn vrefn_src 0 0.4
Rrefn vrefn_src vrefn 20
Crefn vrefn 0 100p
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 20
Ccm vcm 0 100p

* Clock through 50 Ohm, 10 MHz, rising at 25 ns and every 100 ns after
Vclk clk_src 0 pulse(0 {vdd} 25n 0.2n 0.2n 49.8n 100n)
Rclk clk_src clk 50

* Logic levels: sample and hold idle, clear low, last high from the HP9 edges
* at 225 ns and 425 ns until the next rising edge
Vsmp sample 0 0
Vhld hold 0 0
Vclr clear 0 0
Vlst lst_src 0 pwl(0 0 225.2n 0 225.4n {vdd} 325.2n {vdd} 325.4n 0
+ 425.2n 0 425.4n {vdd} 525.2n {vdd} 525.4n 0)
Rlst lst_src last 200

Xclk clk sample hold last clear ph1 ph2 ph1e ph2e a_smp a_cso a_cfo b_cso b_cfo b_clr
+ comp_rst comp_last clk_logic vdd 0 clockgen

* Residue held at each decision, changed 20 ns before each edge, through 1 kOhm
* HP9 at 225 ns: +60 mV, d7 must be 0 (under +Vref/4)
* HP10 at 275 ns: +20 mV, b8 must be 1 (over 0)
* HP9 at 425 ns: +140 mV, d7 must be 1
* HP10 at 475 ns: -20 mV, b8 must be 0
Vrp rp_src 0 pwl(0 0.6 205n 0.6 205.5n 0.63 255n 0.63 255.5n 0.61
+ 405n 0.61 405.5n 0.67 455n 0.67 455.5n 0.59)
Vrn rn_src 0 pwl(0 0.6 205n 0.6 205.5n 0.57 255n 0.57 255.5n 0.59
+ 405n 0.59 405.5n 0.53 455n 0.53 455.5n 0.61)
Rrp rp_src outp 1k
Rrn rn_src outn 1k
Cwoutp outp 0 15f
Cwoutn outn 0 15f

Xhi outp outn vrefp vrefn vcm comp_last comp_rst dec_hi dec_hi_b vdd 0 comparator
Xlo outp outn vrefn vrefp vcm 0 comp_rst dec_lo dec_lo_b vdd 0 comparator

* Controls loaded as in the converter top
Cwph1 ph1 0 40f
Cwph2 ph2 0 40f
Cwph1e ph1e 0 30f
Cwph2e ph2e 0 30f
Cwasmp a_smp 0 30f
Cwacso a_cso 0 30f
Cwacfo a_cfo 0 30f
Cwbcso b_cso 0 30f
Cwbcfo b_cfo 0 30f
Cwbclr b_clr 0 30f
Cwrst comp_rst 0 20f
Cwlast comp_last 0 10f
Cwlogic clk_logic 0 10f
Cwdhi dec_hi 0 15f
Cwdlo dec_lo 0 15f

.tran 2n 560n

.control
run
* Read each decision 40 ns after its edge, where the SR latch holds it
meas tran d7_a find v(dec_hi) at=265n
meas tran b8_a find v(dec_hi) at=315n
meas tran d7_b find v(dec_hi) at=465n
meas tran b8_b find v(dec_hi) at=515n
let wrong_decisions = (d7_a gt 0.5) + (b8_a lt 0.5) + (d7_b lt 0.5) + (b8_b gt 0.5)
print wrong_decisions
rusage totiter tranpoints accept
quit
.endc

.end
