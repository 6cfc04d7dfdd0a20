* nerpipe stage fixture with known digits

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
* comp_lo never takes the last decision, and comp_hi keeps its +Vref/4 threshold as before HP9.
xstage vinp vinn outp outn vrefp vrefn vcm ibias ph1 ph2 ph1e ph2e
+ a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd 0 stage
xcomphi outp outn vrefp vrefn vcm comp_last comp_rst dec_hi dec_hi_b vdd 0 comparator
xcomplo outp outn vrefn vrefp vcm 0 comp_rst dec_lo dec_lo_b vdd 0 comparator
vlast comp_last_src 0 0
rlast comp_last_src comp_last 100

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

* Column line of the held pixel
rinp vinp_src vinp 2k
rinn vinn_src vinn 2k

* Drive each control through 100 Ohm
rph1 ph1_src ph1 100
rph2 ph2_src ph2 100
rph1e ph1e_src ph1e 100
rph2e ph2e_src ph2e 100
rasmp a_smp_src a_smp 100
racso a_cso_src a_cso 100
racfo a_cfo_src a_cfo 100
rarp a_rp_src a_rp 100
rarc a_rc_src a_rc 100
rarn a_rn_src a_rn 100
rbcso b_cso_src b_cso 100
rbcfo b_cfo_src b_cfo 100
rbclr b_clr_src b_clr 100
rbrp b_rp_src b_rp 100
rbrc b_rc_src b_rc 100
rbrn b_rn_src b_rn 100
rcomprst comp_rst_src comp_rst 100

* Start the stage from its operating point with the outputs held at +0.155 V
* With uic the internal gate nodes of the CMFB sinks start at 0 V, the CMFB net loses
* its charge to them, and the output common mode sat near 1.15 V for the first 300 ns.
.ic v(xstage.xop.cmfb)=0.33 v(xstage.xop.cmref)=0.33
+ v(xstage.xop.r1c)=0.33 v(xstage.xop.r2c)=0.33
+ v(xstage.xop.r1p)=0.6 v(xstage.xop.r1n)=0.6
+ v(xstage.xop.r2p)=0.6 v(xstage.xop.r2n)=0.6
+ v(xstage.xop.x1p)=0.69 v(xstage.xop.x1n)=0.69
+ v(outp)=0.6775 v(outn)=0.5225 v(xstage.sump)=0.6 v(xstage.sumn)=0.6
.option method=gear reltol=1e-4 rshunt=1e12
