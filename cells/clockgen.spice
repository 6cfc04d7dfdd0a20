* Clock generator
.include gates.spice

.subckt clockgen clk sample hold last clear ph1 ph2 ph1e ph2e a_smp a_cso a_cfo b_cso b_cfo b_clr comp_rst comp_last clk_logic vdd vss

* Buffer the clock input
XIin clk clk_b vdd vss ng_inv wn=1u wp=2u $ drives the buffer, one RC delay and the fall NAND
XIbuf clk_b clk_in vdd vss ng_inv wn=1u wp=2u $ drives three RC delays

* Delay the clock with RC ramps, each read by one gate
* Poly resistors and MIM capacitors move by about 20 percent over corners, less
* than gate delays, and a smooth ramp costs the simulator few time points.
XRrst clk_in ramp_rst vss rppd w=0.5u l=29u $ 15 kOhm
XCrst ramp_rst vss cap_cmim w=8.1u l=8.1u $ 100 fF, 1.5 ns, reset ends about 1.6 ns after the edge
XRlog clk_in ramp_log vss rppd w=0.5u l=29u $ 15 kOhm
XClog ramp_log vss cap_cmim w=14u l=14u $ 300 fF, 4.5 ns, logic clock about 4 ns after the edge
XRpa clk_in ramp_pa vss rppd w=0.5u l=58u $ 30 kOhm
XCpa ramp_pa vss cap_cmim w=16.3u l=16.3u $ 400 fF, 12 ns, early phase about 10 ns after the edge
XRpb clk_b ramp_pb vss rppd w=0.5u l=58u $ as XRpa, from the inverted clock
XCpb ramp_pb vss cap_cmim w=16.3u l=16.3u $ as XCpa

* Reset the comparators from each clock edge to the end of the first ramp
XIr1 ramp_rst reset_b vdd vss ng_inv wn=1u wp=1.5u $ threshold near half the supply
XIr2 reset_b reset_d vdd vss ng_inv
XNrr clk reset_b rise_b vdd vss ng_nand2
XNrf clk_b reset_d fall_b vdd vss ng_nand2
XNrst rise_b fall_b comp_rst vdd vss ng_nand2 wn=2u wp=2u $ two comparators and 20 fF of wire

* Clock the logic
XIl1 ramp_log logic_b vdd vss ng_inv wn=1u wp=1.5u $ threshold near half the supply
XIl2 logic_b clk_logic vdd vss ng_inv wn=1u wp=2u $ 10 fF of logic on clk_logic

* Square each phase ramp in one gate
XIxa ramp_pa x_b vdd vss ng_inv wn=1u wp=1.5u $ threshold near half the supply
XIxb ramp_pb x vdd vss ng_inv wn=1u wp=1.5u $ threshold near half the supply

* Drive each early phase from the gate that waits for the other main phase
XNc1 x_b lock2 ph1e vdd vss ng_nor2 wn=2u wp=8u $ 30 fF of switch driver and wire, and XIm1
XNc2 x lock1 ph2e vdd vss ng_nor2 wn=2u wp=8u $ as XNc1

* Drive each main phase two gates after its early phase
XIm1 ph1e main1_b vdd vss ng_inv wn=2u wp=4u $ main driver, six control gates and the lock delay, 40 fF
XIm1o main1_b ph1 vdd vss ng_inv wn=2u wp=4u $ 60 fF with the opamp, refsel and controls
XIm2 ph2e main2_b vdd vss ng_inv wn=2u wp=4u $ as XIm1
XIm2o main2_b ph2 vdd vss ng_inv wn=2u wp=4u $ as XIm1o

* Hold off the other phase until the ramp after a main phase has risen
* The early phase empties the ramp at once, so that the lock rises inside the
* same edge and no slow tail follows it.
XRk1 main1_b ramp_k1 vss rppd w=0.5u l=24u $ 12 kOhm
XCk1 ramp_k1 vss cap_cmim w=8.1u l=8.1u $ 100 fF, 1.2 ns, about 1.2 ns of non-overlap
XMk1 ramp_k1 ph1e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ overrides XRk1, 0.1 ns to empty XCk1
XIk1 ramp_k1 lock1 vdd vss ng_inv wn=1u wp=1u $ loads only XNc2
XRk2 main2_b ramp_k2 vss rppd w=0.5u l=24u $ as XRk1
XCk2 ramp_k2 vss cap_cmim w=8.1u l=8.1u $ as XCk1
XMk2 ramp_k2 ph2e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMk1
XIk2 ramp_k2 lock2 vdd vss ng_inv wn=1u wp=1u $ as XIk1

* Complement the logic levels
XIs sample sample_b vdd vss ng_inv
XIh hold hold_b vdd vss ng_inv
XIc clear clear_b vdd vss ng_inv
XIl last last_b vdd vss ng_inv

* Gate the set controls, one gate from the inverted main phases
* They switch with the main phases. sccore drives the summing switches in one
* stage and the bottom plates in two, so the top plates still open first.
XNas main1_b sample_b a_smp vdd vss ng_nor2 wn=1u wp=4u $ 30 fF of switch driver and wire
XNaso main1_b sample main2_b hold_b a_cso vdd vss ng_oai22 wn=2u wp=4u $ as XNas
XNafo main1_b sample main2_b a_cfo vdd vss ng_oai21 wn=2u wp=4u $ as XNas
XNbso main2_b clear b_cso vdd vss ng_nor2 wn=1u wp=4u $ as XNas
XNbfo main2_b clear main1_b b_cfo vdd vss ng_oai21 wn=2u wp=4u $ as XNas
XNbcl main2_b clear_b b_clr vdd vss ng_nor2 wn=1u wp=4u $ as XNas

* Move comp_hi's reference pair to vcm only inside phi1 of HP9. last rises on
* the clock edge that starts HP9, and d7 is decided 2 to 4 ns after it with
* the +Vref/4 threshold. ph1 rises 9 to 15 ns after that edge and falls 8 to
* 13 ns after the next one, after b8 is decided at 0.
XNl main1_b last_b comp_last vdd vss ng_nor2 wn=1u wp=4u $ four reference switches and 10 fF of wire

* Estimated wiring
* The RC bank sits beside the input buffer, with the reset, logic and phase
* groups along it and the control gates in a row beyond the phase group.
Cw_clk_b clk_b vss 4f $ about 20 um at 0.2 fF/um, to the buffer, XRpb and XNrf
Cw_clk_in clk_in vss 5f $ about 25 um, along the RC bank to three resistors
Cw_ramp_rst ramp_rst vss 2f $ about 10 um, resistor end to capacitor and XIr1
Cw_ramp_log ramp_log vss 2f $ as Cw_ramp_rst
Cw_ramp_pa ramp_pa vss 3f $ about 15 um, across the 16 um capacitor to XIxa
Cw_ramp_pb ramp_pb vss 3f $ as Cw_ramp_pa
Cw_reset_b reset_b vss 2f $ about 10 um inside the reset group
Cw_reset_d reset_d vss 1f $ a few um inside the reset group
Cw_rise_b rise_b vss 1f $ as Cw_reset_d
Cw_fall_b fall_b vss 1f $ as Cw_reset_d
Cw_logic_b logic_b vss 1f $ a few um between the two logic clock inverters
Cw_x x vss 3f $ about 15 um, from the RC bank to the phase group
Cw_x_b x_b vss 3f $ as Cw_x
Cw_main1_b main1_b vss 6f $ about 30 um, along the control row and to the lock
Cw_main2_b main2_b vss 6f $ as Cw_main1_b
Cw_ramp_k1 ramp_k1 vss 2f $ about 10 um, lock resistor to capacitor and XIk1
Cw_ramp_k2 ramp_k2 vss 2f $ as Cw_ramp_k1
Cw_lock1 lock1 vss 3f $ about 15 um, from the lock to the other phase's NOR
Cw_lock2 lock2 vss 3f $ as Cw_lock1
Cw_sample_b sample_b vss 2f $ about 10 um inside the control row
Cw_hold_b hold_b vss 2f $ as Cw_sample_b
Cw_clear_b clear_b vss 2f $ as Cw_sample_b
Cw_last_b last_b vss 2f $ as Cw_sample_b

.ends clockgen
