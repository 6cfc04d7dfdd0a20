* Reference select
.include gates.spice

.subckt ng_dlatch d d_b en q q_b vdd vss
XNs d en s_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ minimum, loads are local
XNr d_b en r_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ as XNs
XNq s_b q_b q vdd vss ng_nand2 wn=0.5u wp=0.5u $ as XNs
XNqb r_b q q_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ as XNs

* Estimated wiring
Cw_s_b s_b vss 0.5f $ about 2 um inside the latch
Cw_r_b r_b vss 0.5f $ as Cw_s_b
.ends ng_dlatch

.subckt refsel dec_hi dec_lo ph1 ph2 sample hold a_rp a_rc a_rn b_rp b_rc b_rn dec_a_hi dec_a_lo dec_b_hi dec_b_lo vdd vss

* Complement the inputs
XIph1 ph1 ph1_b vdd vss ng_inv wn=1u wp=2u $ two latch enables and XSbrc
XIph2 ph2 ph2_b vdd vss ng_inv
XIsmp sample sample_b vdd vss ng_inv
XIhld hold hold_b vdd vss ng_inv
XIhi dec_hi dec_hi_b vdd vss ng_inv
XIlo dec_lo dec_lo_b vdd vss ng_inv

* Latch the decisions, set A while ph2 is high and set B while ph1 is high
XLahi dec_hi dec_hi_b ph2_b qa_hi qa_hi_b vdd vss ng_dlatch
XLalo dec_lo dec_lo_b ph2_b qa_lo qa_lo_b vdd vss ng_dlatch
XLbhi dec_hi dec_hi_b ph1_b qb_hi qb_hi_b vdd vss ng_dlatch
XLblo dec_lo dec_lo_b ph1_b qb_lo qb_lo_b vdd vss ng_dlatch

* Drive the logic
XOahi qa_hi_b dec_a_hi vdd vss ng_inv $ 15 fF of wire and logic
XOalo qa_lo_b dec_a_lo vdd vss ng_inv
XObhi qb_hi_b dec_b_hi vdd vss ng_inv
XOblo qb_lo_b dec_b_lo vdd vss ng_inv

* Select the references of set A
* The enable is one gate from ph2 and the reopened latch four, so a select is
* forced low before the next decision can reach it. Each select is a NOR of two,
* so the phase edge reaches it through one stack of two.
XNena ph2 hold_b ena_b vdd vss ng_nand2 wn=2u wp=2u $ three select gates, 25 fF
XNarn qa_hi_b qa_lo_b arn_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ settles while the selects are held low
XNarc qa_hi_b qa_lo arc_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ as XNarn
XSarp ena_b qa_hi_b a_rp vdd vss ng_nor2 wn=1.5u wp=6u $ two switch gates a phase and 15 fF of wire
XSarn ena_b arn_b a_rn vdd vss ng_nor2 wn=1.5u wp=6u $ as XSarp
XSarc ena_b arc_b a_rc vdd vss ng_nor2 wn=1.5u wp=6u $ as XSarp

* Select the references of set B, vcm while sampling
XNenb ph1 sample_b enb_b vdd vss ng_nand2 wn=2u wp=2u $ as XNena
XNbrn qb_hi_b qb_lo_b brn_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ as XNarn
XSbrp enb_b qb_hi_b b_rp vdd vss ng_nor2 wn=1.5u wp=6u $ as XSarp
XSbrn enb_b brn_b b_rn vdd vss ng_nor2 wn=1.5u wp=6u $ as XSarp
XNzero qb_hi qb_lo_b zero vdd vss ng_nor2
XNrcb sample zero rc_b vdd vss ng_nor2
XSbrc ph1_b rc_b b_rc vdd vss ng_nor2 wn=1.5u wp=6u $ as XSarp

* Estimated wiring
* The input inverters sit above the four latches, with set A's and set B's
* select gates on either side below them.
Cw_ph1_b ph1_b vss 4f $ about 20 um at 0.2 fF/um, to set B's two latches and XSbrc
Cw_ph2_b ph2_b vss 3f $ about 15 um, to set A's two latches
Cw_sample_b sample_b vss 2f $ about 10 um, to XNenb
Cw_hold_b hold_b vss 2f $ as Cw_sample_b, to XNena
Cw_dec_hi_b dec_hi_b vss 3f $ about 15 um, to a latch of each set
Cw_dec_lo_b dec_lo_b vss 3f $ as Cw_dec_hi_b
Cw_qa_hi qa_hi vss 1f $ a few um, inside the latch
Cw_qa_lo qa_lo vss 2f $ about 10 um, inside the latch and to XNarc
Cw_qb_hi qb_hi vss 2f $ about 10 um, inside the latch and to XNzero
Cw_qb_lo qb_lo vss 1f $ as Cw_qa_hi
Cw_qa_hi_b qa_hi_b vss 2f $ about 10 um, to the output inverter and three select gates
Cw_qa_lo_b qa_lo_b vss 2f $ as Cw_qa_hi_b
Cw_qb_hi_b qb_hi_b vss 2f $ as Cw_qa_hi_b
Cw_qb_lo_b qb_lo_b vss 2f $ as Cw_qa_hi_b
Cw_ena_b ena_b vss 2f $ about 10 um along set A's three select gates
Cw_enb_b enb_b vss 2f $ as Cw_ena_b, set B's two
Cw_arn_b arn_b vss 1f $ a few um, to one select gate
Cw_arc_b arc_b vss 1f $ as Cw_arn_b
Cw_brn_b brn_b vss 1f $ as Cw_arn_b
Cw_zero zero vss 1f $ as Cw_arn_b
Cw_rc_b rc_b vss 1f $ as Cw_arn_b

.ends refsel
