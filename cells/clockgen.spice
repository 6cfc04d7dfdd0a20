* Clock generator
.include gates.spice

* The gate capacitor holds less charge where the threshold is high, which
* partly offsets the weaker inverter at the slow corners.
.subckt ng_delay a y vdd vss wc=2u lc=2u
XI a y vdd vss ng_inv wn=0.4u wp=1.2u l=1u $ long channel, 1 to 2 ns a stage
XC vss y vss vss sg13_lv_nmos w={wc} l={lc} ng=1 $ gate capacitance on y, sets the delay
.ends ng_delay

.subckt clockgen clk sample hold last clear ph1 ph2 ph1e ph2e a_smp a_cso a_cfo b_cso b_cfo b_clr comp_rst comp_last clk_logic vdd vss

* Buffer the clock input
XIin clk clk_b vdd vss ng_inv wn=1u wp=2u $ drives the buffer and the fall NAND
XIbuf clk_b clk_in vdd vss ng_inv wn=1u wp=2u $ drives the long-channel first delay stage

* Delay the clock, tapped after even stage counts so that both edges match
XD1 clk_in d1 vdd vss ng_delay wc=1.6u lc=2u $ reset end, 2.7 ns
XD2 d1 d2 vdd vss ng_delay wc=1.6u lc=2u $ as XD1
XD3 d2 d3 vdd vss ng_delay wc=2.6u lc=2.4u $ logic clock, 6.5 ns
XD4 d3 d4 vdd vss ng_delay wc=2.6u lc=2.4u $ as XD3
XD5 d4 d5 vdd vss ng_delay wc=2u lc=2.4u $ early phase, 10 ns
XD6 d5 d6 vdd vss ng_delay wc=2u lc=2.4u $ as XD5

* Reset the comparators from each clock edge to the first tap
XIr1 d2 reset_b vdd vss ng_inv
XIr2 reset_b reset_d vdd vss ng_inv
XNrr clk_in reset_b rise_b vdd vss ng_nand2
XNrf clk_b reset_d fall_b vdd vss ng_nand2
XNrst rise_b fall_b comp_rst vdd vss ng_nand2 wn=2u wp=2u $ two comparators and 20 fF of wire

* Clock the logic
XIl1 d4 logic_b vdd vss ng_inv
XIl2 logic_b clk_logic vdd vss ng_inv wn=1u wp=2u $ 10 fF of logic on clk_logic

* Buffer the phase tap
XIx1 d6 x_b vdd vss ng_inv
XIx2 x_b x vdd vss ng_inv

* Release each phase only after the other main phase has fallen
XNc1 x_b lock2 core1 vdd vss ng_nor2
XNc2 x lock1 core2 vdd vss ng_nor2

* Drive the early phases
XIe1 core1 early1_b vdd vss ng_inv
XIe1o early1_b ph1e vdd vss ng_inv wn=1.5u wp=3u $ 30 fF of switch driver and wire
XIe2 core2 early2_b vdd vss ng_inv
XIe2o early2_b ph2e vdd vss ng_inv wn=1.5u wp=3u $ as XIe1o

* Hold the main phases 0.5 ns past the early ones
XIt1 core1 late1_b vdd vss ng_delay wc=1u lc=1u $ holds ph1 0.5 ns past ph1e
XIt1d late1_b late1 vdd vss ng_inv
XNm1 core1 late1 main1_b vdd vss ng_nor2
XIm1o main1_b ph1 vdd vss ng_inv wn=2u wp=4u $ 60 fF with the opamp, refsel and controls
XIt2 core2 late2_b vdd vss ng_delay wc=1u lc=1u $ as XIt1
XIt2d late2_b late2 vdd vss ng_inv
XNm2 core2 late2 main2_b vdd vss ng_nor2
XIm2o main2_b ph2 vdd vss ng_inv wn=2u wp=4u $ as XIm1o

* Delay the main phases for the non-overlap
XIk1 ph1 lock1_b vdd vss ng_delay wc=2.4u lc=2.4u $ 1.5 ns of non-overlap
XIk1d lock1_b lock1 vdd vss ng_inv
XIk2 ph2 lock2_b vdd vss ng_delay wc=2.4u lc=2.4u $ as XIk1
XIk2d lock2_b lock2 vdd vss ng_inv

* Complement the logic levels and phases
XIs sample sample_b vdd vss ng_inv
XIh hold hold_b vdd vss ng_inv
XIc clear clear_b vdd vss ng_inv
XIp1 ph1 ph1_b vdd vss ng_inv
XIp2 ph2 ph2_b vdd vss ng_inv

* Gate the set controls
* They are made from the driven ph1 and ph2, so that none can fall before the
* early phase has opened the top plates.
XNas ph1 sample smp_b vdd vss ng_nand2
XIas smp_b a_smp vdd vss ng_inv wn=1u wp=2u $ 30 fF of switch driver and wire
XNa1 ph1 sample_b track_b vdd vss ng_nand2
XNa2 ph2 hold held_b vdd vss ng_nand2
XNaso track_b held_b a_cso vdd vss ng_nand2 wn=1.5u wp=1.5u $ 30 fF of switch driver and wire
XNafo track_b ph2_b a_cfo vdd vss ng_nand2 wn=1.5u wp=1.5u $ as XNaso
XNb1 ph2 clear_b amp_b vdd vss ng_nand2
XIbso amp_b b_cso vdd vss ng_inv wn=1u wp=2u $ as XIas
XNbfo ph1_b amp_b b_cfo vdd vss ng_nand2 wn=1.5u wp=1.5u $ as XNaso
XNb2 ph2 clear clr_b vdd vss ng_nand2
XIbcl clr_b b_clr vdd vss ng_inv wn=1u wp=2u $ as XIas

* Move comp_hi's reference pair to vcm only inside phi1 of HP9. last rises on
* the clock edge that starts HP9, and d7 is decided 3 to 4.5 ns after it with
* the +Vref/4 threshold; ph1 rises about 12 ns after that edge and falls about
* 10 ns after the next one, after b8 is decided at 0.
XNl ph1 last last_b vdd vss ng_nand2
XIl last_b comp_last vdd vss ng_inv wn=1u wp=2u $ four reference switches and 10 fF of wire

.ends clockgen
