* nerpipe analog top

.include stage.spice

.subckt nerpipe vinp vinn vrefp vrefn vcm ibias clk sample hold last clear
+ clk_logic dec_a_hi dec_a_lo dec_b_hi dec_b_lo outp outn vdd vss

xstage vinp vinn outp outn vrefp vrefn vcm ibias ph1 ph2 ph1e ph2e
+ a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd vss stage

* comp_lo never takes the last decision, and its idle switches keep both reference loads equal.
xcomphi outp outn vrefp vrefn vcm comp_last comp_rst dec_hi dec_hi_b vdd vss comparator
xcomplo outp outn vrefn vrefp vcm vss comp_rst dec_lo dec_lo_b vdd vss comparator

xrefsel dec_hi dec_lo ph1 ph2 sample hold a_rp a_rc a_rn b_rp b_rc b_rn
+ dec_a_hi dec_a_lo dec_b_hi dec_b_lo vdd vss refsel

xclock clk sample hold last clear ph1 ph2 ph1e ph2e a_smp a_cso a_cfo b_cso b_cfo b_clr
+ comp_rst comp_last clk_logic vdd vss clockgen

* Estimated wiring between blocks, 0.1 fF/um of Metal2
* outputs to both comparators, about 150 um
cwoutp outp vss 15f $ 150 um at 0.1 fF/um
cwoutn outn vss 15f $ as cwoutp
* phases and set controls across the stage, about 200 um each
cwph1 ph1 vss 20f $ 200 um at 0.1 fF/um
cwph2 ph2 vss 20f $ as cwph1
cwph1e ph1e vss 20f $ as cwph1
cwph2e ph2e vss 20f $ as cwph1
cwasmp a_smp vss 20f $ as cwph1
cwacso a_cso vss 20f $ as cwph1
cwacfo a_cfo vss 20f $ as cwph1
cwbcso b_cso vss 20f $ as cwph1
cwbcfo b_cfo vss 20f $ as cwph1
cwbclr b_clr vss 20f $ as cwph1
* DAC selects from refsel, about 150 um each
cwarp a_rp vss 15f $ 150 um at 0.1 fF/um
cwarc a_rc vss 15f $ as cwarp
cwarn a_rn vss 15f $ as cwarp
cwbrp b_rp vss 15f $ as cwarp
cwbrc b_rc vss 15f $ as cwarp
cwbrn b_rn vss 15f $ as cwarp
* reset and decisions, about 100 um
cwrst comp_rst vss 10f $ 100 um at 0.1 fF/um
cwlast comp_last vss 10f $ as cwrst
cwdechi dec_hi vss 10f $ as cwrst
cwdeclo dec_lo vss 10f $ as cwrst

.ends nerpipe
