* nerpipe stage with its controls held at a phase's levels

* Stage with its opamp, both comparators and the top-level wiring
* The summing nodes reach the opamp only through the ports inp and inn, where the
* loop is cut. The set A controls are parameters, and every other control sits
* at its level in phi2, in which set B samples the output and the CMFB senses
* through refresh set 1.
.subckt loop_stage inp inn sump sumn outp outn acso=0 acfo=0 arc=0

* Supply, references and bias through their source impedances
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5                  ; supply wiring
cdecap vdd 0 200p                     ; on-chip decoupling
vrefpsrc vrefp_src 0 0.8
rrefp vrefp_src vrefp 20              ; reference buffer output
crefp vrefp 0 100p                    ; reference decoupling
vrefnsrc vrefn_src 0 0.4
rrefn vrefn_src vrefn 20              ; as rrefp
crefn vrefn 0 100p                    ; as crefp
vcmsrc vcm_src 0 0.6
rcm vcm_src vcm 20                    ; as rrefp
ccm vcm 0 100p                        ; as crefp
ibias vdd ibias 10u
rbias vdd ibias 10meg                 ; output resistance of the bias source

* Opamp and stage capacitors, crossed at the summing nodes as in the stage
xop inp inn outp outn vcm ibias ph1 ph2 vdd 0 opamp
xcore vinp vinn sump sumn outp outn vrefp vrefn vcm ph1 ph2 ph1e ph2e
+ a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd 0 sccore

* Comparators on the outputs, decided and latched as through most of a phase
xcomphi outp outn vrefp vrefn vcm comp_last comp_rst dec_hi dec_hi_b vdd 0 comparator
xcomplo outp outn vrefn vrefp vcm 0 comp_rst dec_lo dec_lo_b vdd 0 comparator
vlast comp_last_src 0 0
rlast comp_last_src comp_last 100     ; logic driver

* Estimated wiring of the converter top
cwoutp outp 0 15f                     ; 75 um at 0.2 fF/um
cwoutn outn 0 15f                     ; as cwoutp
cwph1 ph1 0 20f                       ; 100 um at 0.2 fF/um
cwph2 ph2 0 20f                       ; as cwph1
cwph1e ph1e 0 20f                     ; as cwph1
cwph2e ph2e 0 20f                     ; as cwph1
cwasmp a_smp 0 20f                    ; as cwph1
cwacso a_cso 0 20f                    ; as cwph1
cwacfo a_cfo 0 20f                    ; as cwph1
cwbcso b_cso 0 20f                    ; as cwph1
cwbcfo b_cfo 0 20f                    ; as cwph1
cwbclr b_clr 0 20f                    ; as cwph1
cwarp a_rp 0 15f                      ; 75 um at 0.2 fF/um
cwarc a_rc 0 15f                      ; as cwarp
cwarn a_rn 0 15f                      ; as cwarp
cwbrp b_rp 0 15f                      ; as cwarp
cwbrc b_rc 0 15f                      ; as cwarp
cwbrn b_rn 0 15f                      ; as cwarp
cwrst comp_rst 0 10f                  ; 50 um at 0.2 fF/um
cwlast comp_last 0 10f                ; as cwrst
cwdechi dec_hi 0 10f                  ; as cwrst
cwdeclo dec_lo 0 10f                  ; as cwrst

* Held pixel through 2 kOhm a side, not sampled
vinp vinp_src 0 0.6
vinn vinn_src 0 0.6
rinp vinp_src vinp 2k                 ; column line
rinn vinn_src vinn 2k                 ; as rinp

* Hold the controls at their phi2 levels
vph1 ph1_src 0 0
vph2 ph2_src 0 {vdd}
vph1e ph1e_src 0 0
vph2e ph2e_src 0 {vdd}
vasmp a_smp_src 0 0
vacso a_cso_src 0 {acso*vdd}
vacfo a_cfo_src 0 {acfo*vdd}
varp a_rp_src 0 0
varc a_rc_src 0 {arc*vdd}
varn a_rn_src 0 0
vbcso b_cso_src 0 {vdd}
vbcfo b_cfo_src 0 {vdd}
vbclr b_clr_src 0 0
vbrp b_rp_src 0 0
vbrc b_rc_src 0 0
vbrn b_rn_src 0 0
vrst comp_rst_src 0 0

* Drive each control through 100 Ohm
rph1 ph1_src ph1 100                  ; driver output
rph2 ph2_src ph2 100                  ; as rph1
rph1e ph1e_src ph1e 100               ; as rph1
rph2e ph2e_src ph2e 100               ; as rph1
rasmp a_smp_src a_smp 100             ; as rph1
racso a_cso_src a_cso 100             ; as rph1
racfo a_cfo_src a_cfo 100             ; as rph1
rarp a_rp_src a_rp 100                ; as rph1
rarc a_rc_src a_rc 100                ; as rph1
rarn a_rn_src a_rn 100                ; as rph1
rbcso b_cso_src b_cso 100             ; as rph1
rbcfo b_cfo_src b_cfo 100             ; as rph1
rbclr b_clr_src b_clr 100             ; as rph1
rbrp b_rp_src b_rp 100                ; as rph1
rbrc b_rc_src b_rc 100                ; as rph1
rbrn b_rn_src b_rn 100                ; as rph1
rcomprst comp_rst_src comp_rst 100    ; as rph1

* Set the operating point through 1 MH paths, open above a few kHz
* The opamp inputs get vcm plus half the differential output, because a plain
* inductor from output to input also admits a DC state with the opamp off. The
* summing nodes float in every phase and reach DC only through these paths.
edcp dcp 0 vol='0.6+0.5*(v(outp)-v(outn))'
edcn dcn 0 vol='0.6-0.5*(v(outp)-v(outn))'
ldcp dcp inn 1e6                      ; open above a few kHz
ldcn dcn inp 1e6                      ; as ldcp

* Servo cmfb, whose charge the refresh sets would hold, to an output common mode at vcm
ecms cms 0 vol='v(xop.cmref)+5*(0.5*(v(outp)+v(outn))-0.6)'
lcms cms xop.cmfb 1e6                 ; as ldcp

* Hold each comparator in its decision through 1 MH
* Without it the operating point finds both latches balanced at mid-rail. With
* the outputs at vcm, comp_hi holds dn low and comp_lo holds dp low, as after
* a decision.
vdechi dechi_set 0 0
ldechi dechi_set xcomphi.dn 1e6       ; as ldcp
vdeclo declo_set 0 0
ldeclo declo_set xcomplo.dp 1e6       ; as ldcp
.ends loop_stage
