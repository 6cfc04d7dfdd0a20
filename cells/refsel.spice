* Reference select
.include gates.spice

.subckt ng_dlatch d d_b en q q_b vdd vss
XNs d en s_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ minimum, loads are local
XNr d_b en r_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ as XNs
XNq s_b q_b q vdd vss ng_nand2 wn=0.5u wp=0.5u $ as XNs
XNqb r_b q q_b vdd vss ng_nand2 wn=0.5u wp=0.5u $ as XNs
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

* Estimated wiring of the select terms
Cwarnb arn_b vss 1f
Cwarcb arc_b vss 1f
Cwbrnb brn_b vss 1f

.ends refsel
