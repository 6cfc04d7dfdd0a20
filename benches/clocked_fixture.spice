* nerpipe stage fixture with its clock generator

* Supply, references and bias through their source impedances
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdecap vdd 0 200p
vrefpsrc vrefp_src 0 0.8
rrefp vrefp_src vrefp 20
crefp vrefp 0 100p
vrefnsrc vrefn_src 0 0.4
rrefn vrefn_src vrefn 20
crefn vrefn 0 100p
vcmsrc vcm_src 0 0.6
rcm vcm_src vcm 20
ccm vcm 0 100p
ibias vdd ibias 10u
rbias vdd ibias 10meg

* Stage with both comparators on its outputs
xstage vinp vinn outp outn vrefp vrefn vcm ibias ph1 ph2 ph1e ph2e
+ a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd 0 stage
xcomphi outp outn vrefp vrefn vcm comp_last comp_rst dec_hi dec_hi_b vdd 0 comparator
xcomplo outp outn vrefn vrefp vcm 0 comp_rst dec_lo dec_lo_b vdd 0 comparator

* Phases, set controls and comparator reset from the clock generator
xclock clk sample hold last clear ph1 ph2 ph1e ph2e a_smp a_cso a_cfo b_cso b_cfo b_clr
+ comp_rst comp_last clk_logic vdd 0 clockgen

* DAC selects from the reference select, fed with forced decisions
* Its sample input is held low, so that set B amplifies its forced digit while set A
* samples the pixel. In the converter set B amplifies zero there, after its clear.
xrefsel force_hi force_lo ph1 ph2 0 hold a_rp a_rc a_rn b_rp b_rc b_rn
+ dec_a_hi dec_a_lo dec_b_hi dec_b_lo vdd 0 refsel

* Estimated wiring of the converter top
cwoutp outp 0 15f
cwoutn outn 0 15f
cwph1 ph1 0 20f
cwph2 ph2 0 20f
cwph1e ph1e 0 20f
cwph2e ph2e 0 20f
cwasmp a_smp 0 20f
cwacso a_cso 0 20f
cwacfo a_cfo 0 20f
cwbcso b_cso 0 20f
cwbcfo b_cfo 0 20f
cwbclr b_clr 0 20f
cwarp a_rp 0 15f
cwarc a_rc 0 15f
cwarn a_rn 0 15f
cwbrp b_rp 0 15f
cwbrc b_rc 0 15f
cwbrn b_rn 0 15f
cwrst comp_rst 0 10f
cwlast comp_last 0 10f
cwdechi dec_hi 0 10f
cwdeclo dec_lo 0 10f

* Logic inputs and their wiring
cwclk clk_logic 0 10f
cwdahi dec_a_hi 0 15f
cwdalo dec_a_lo 0 15f
cwdbhi dec_b_hi 0 15f
cwdblo dec_b_lo 0 15f

* Column line of the held pixel
rinp vinp_src vinp 2k
rinn vinn_src vinn 2k

* Start the stage from its operating point with the outputs held at +0.155 V
* With uic the internal gate nodes of the CMFB sinks start at 0 V, the CMFB net loses
* its charge to them, and the output common mode sat near 1.15 V for the first 300 ns.
.ic v(xstage.xop.cmfb)=0.33 v(xstage.xop.cmref)=0.33
+ v(xstage.xop.r1c)=0.33 v(xstage.xop.r2c)=0.33
+ v(xstage.xop.r1p)=0.6 v(xstage.xop.r1n)=0.6
+ v(xstage.xop.r2p)=0.6 v(xstage.xop.r2n)=0.6
+ v(xstage.xop.x1p)=0.69 v(xstage.xop.x1n)=0.69
+ v(outp)=0.6775 v(outn)=0.5225 v(xstage.sump)=0.6 v(xstage.sumn)=0.6

* Start set A's closed latches at digit 0, because a held latch has two operating points
.nodeset v(xrefsel.qa_hi)=0 v(xrefsel.qa_hi_b)={vdd} v(xrefsel.qa_lo)={vdd} v(xrefsel.qa_lo_b)=0
.option method=gear reltol=1e-4 rshunt=1e12
