* Stage capacitors and switches
.include sc_tgate.spice
.include sc_driver.spice
.include sc_bootswitch.spice

.subckt sccore vinp vinn sump sumn outp outn vrefp vrefn vcm ph1 ph2 ph1e ph2e a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd vss

* Buffer every control into both gate phases
XD_PH1E ph1e ph1e_buf ph1e_bar vdd vss sc_driver wn1=1u wp1=2u wn2=2u wp2=4u $ two top-plate switches a side, a size kept from 10 um switches for a sharp early edge
XD_PH2E ph2e ph2e_buf ph2e_bar vdd vss sc_driver wn1=1u wp1=2u wn2=2u wp2=4u $ same as ph1e, for equal A and B edges
XD_PH1 ph1 ph1_bar vdd vss sc_driver1 wn=0.5u wp=1u $ one stage, so the summing switches open before the bottom plates
XD_PH2 ph2 ph2_bar vdd vss sc_driver1 wn=0.5u wp=1u $ same as ph1
XD_A_SMP a_smp a_smp_buf a_smp_bar vdd vss sc_driver wn1=0.5u wp1=1u wn2=1u wp2=2u $ two bootstrap circuits, 10 fF
XD_A_CSO a_cso a_cso_buf a_cso_bar vdd vss sc_driver wn1=1u wp1=2u wn2=1u wp2=2u $ two output switches, 60 fF a phase
XD_A_CFO a_cfo a_cfo_buf a_cfo_bar vdd vss sc_driver wn1=1u wp1=2u wn2=1u wp2=2u $ as XD_A_CSO
XD_A_RP a_rp a_rp_bar vdd vss sc_driver1 wn=1u wp=2u $ two reference switches, NMOS gates driven by the select itself
XD_A_RC a_rc a_rc_bar vdd vss sc_driver1 wn=1u wp=2u $ as XD_A_RP
XD_A_RN a_rn a_rn_bar vdd vss sc_driver1 wn=1u wp=2u $ as XD_A_RP
XD_B_CSO b_cso b_cso_buf b_cso_bar vdd vss sc_driver wn1=1u wp1=2u wn2=1u wp2=2u $ as XD_A_CSO
XD_B_CFO b_cfo b_cfo_buf b_cfo_bar vdd vss sc_driver wn1=1u wp1=2u wn2=1u wp2=2u $ as XD_A_CSO
XD_B_CLR b_clr b_clr_buf b_clr_bar vdd vss sc_driver wn1=1u wp1=2u wn2=2u wp2=4u $ four reference switches
XD_B_RP b_rp b_rp_bar vdd vss sc_driver1 wn=1u wp=2u $ as XD_A_RP
XD_B_RC b_rc b_rc_bar vdd vss sc_driver1 wn=1u wp=2u $ as XD_A_RP
XD_B_RN b_rn b_rn_bar vdd vss sc_driver1 wn=1u wp=2u $ as XD_A_RP

* Draw set A units for a 4x4 common centroid with set B
* Two 6x6 um units a capacitor give 0.12 % sigma for the A/B gain difference and 0.19 mV of kT/C.
XCA_SP1 ta_p sa_p cap_cmim w=6u l=6u $ Cs unit, 6x6 um for matching and kT/C
XCA_SP2 ta_p sa_p cap_cmim w=6u l=6u $ as XCA_SP1
XCA_FP1 ta_p fa_p cap_cmim w=6u l=6u $ Cf equal to Cs, gain of 2
XCA_FP2 ta_p fa_p cap_cmim w=6u l=6u $ as XCA_FP1
XCA_SN1 ta_n sa_n cap_cmim w=6u l=6u $ as XCA_SP1
XCA_SN2 ta_n sa_n cap_cmim w=6u l=6u $ as XCA_SP1
XCA_FN1 ta_n fa_n cap_cmim w=6u l=6u $ as XCA_FP1
XCA_FN2 ta_n fa_n cap_cmim w=6u l=6u $ as XCA_FP1

* Switch set A top plates to vcm while sampling, to the summing nodes while amplifying
XTA_VP ta_p vcm ph1e_buf ph1e_bar vdd vss sc_tg_top
XTA_VN ta_n vcm ph1e_buf ph1e_bar vdd vss sc_tg_top
XTA_SP ta_p sump ph2 ph2_bar vdd vss sc_tg_sum
XTA_SN ta_n sumn ph2 ph2_bar vdd vss sc_tg_sum

* Connect set A bottom plates to the outputs
XBA_OSP sa_p outp a_cso_buf a_cso_bar vdd vss sc_tg_out
XBA_OSN sa_n outn a_cso_buf a_cso_bar vdd vss sc_tg_out
XBA_OFP fa_p outp a_cfo_buf a_cfo_bar vdd vss sc_tg_out
XBA_OFN fa_n outn a_cfo_buf a_cfo_bar vdd vss sc_tg_out

* Connect set A sampling-capacitor bottoms to the references
XBA_RPP sa_p vrefp a_rp a_rp_bar vdd vss sc_tg_ref
XBA_RPN sa_n vrefn a_rp a_rp_bar vdd vss sc_tg_ref
XBA_RCP sa_p vcm a_rc a_rc_bar vdd vss sc_tg_ref
XBA_RCN sa_n vcm a_rc a_rc_bar vdd vss sc_tg_ref
XBA_RNP sa_p vrefn a_rn a_rn_bar vdd vss sc_tg_ref
XBA_RNN sa_n vrefp a_rn a_rn_bar vdd vss sc_tg_ref

* Sample the pixel onto set A
XBOOT_P vinp sa_p fa_p a_smp_buf a_smp_bar vdd vss sc_bootswitch
XBOOT_N vinn sa_n fa_n a_smp_buf a_smp_bar vdd vss sc_bootswitch

* Draw set B units for a 4x4 common centroid with set A
XCB_SP1 tb_p sb_p cap_cmim w=6u l=6u $ matches XCA_SP1
XCB_SP2 tb_p sb_p cap_cmim w=6u l=6u $ matches XCA_SP1
XCB_FP1 tb_p fb_p cap_cmim w=6u l=6u $ matches XCA_FP1
XCB_FP2 tb_p fb_p cap_cmim w=6u l=6u $ matches XCA_FP1
XCB_SN1 tb_n sb_n cap_cmim w=6u l=6u $ matches XCA_SP1
XCB_SN2 tb_n sb_n cap_cmim w=6u l=6u $ matches XCA_SP1
XCB_FN1 tb_n fb_n cap_cmim w=6u l=6u $ matches XCA_FP1
XCB_FN2 tb_n fb_n cap_cmim w=6u l=6u $ matches XCA_FP1

* Switch set B top plates the same way, with identical switches so A and B match
XTB_VP tb_p vcm ph2e_buf ph2e_bar vdd vss sc_tg_top
XTB_VN tb_n vcm ph2e_buf ph2e_bar vdd vss sc_tg_top
XTB_SP tb_p sump ph1 ph1_bar vdd vss sc_tg_sum
XTB_SN tb_n sumn ph1 ph1_bar vdd vss sc_tg_sum

* Connect set B bottom plates to the outputs
XBB_OSP sb_p outp b_cso_buf b_cso_bar vdd vss sc_tg_out
XBB_OSN sb_n outn b_cso_buf b_cso_bar vdd vss sc_tg_out
XBB_OFP fb_p outp b_cfo_buf b_cfo_bar vdd vss sc_tg_out
XBB_OFN fb_n outn b_cfo_buf b_cfo_bar vdd vss sc_tg_out

* Connect set B sampling-capacitor bottoms to the references
XBB_RPP sb_p vrefp b_rp b_rp_bar vdd vss sc_tg_ref
XBB_RPN sb_n vrefn b_rp b_rp_bar vdd vss sc_tg_ref
XBB_RCP sb_p vcm b_rc b_rc_bar vdd vss sc_tg_ref
XBB_RCN sb_n vcm b_rc b_rc_bar vdd vss sc_tg_ref
XBB_RNP sb_p vrefn b_rn b_rn_bar vdd vss sc_tg_ref
XBB_RNN sb_n vrefp b_rn b_rn_bar vdd vss sc_tg_ref

* Clear set B bottom plates to vcm
XBB_CSP sb_p vcm b_clr_buf b_clr_bar vdd vss sc_tg_ref
XBB_CSN sb_n vcm b_clr_buf b_clr_bar vdd vss sc_tg_ref
XBB_CFP fb_p vcm b_clr_buf b_clr_bar vdd vss sc_tg_ref
XBB_CFN fb_n vcm b_clr_buf b_clr_bar vdd vss sc_tg_ref

* Add plate and wiring parasitics (estimates)
* LVS of the drawn cell does not see the '*wire' lines; the converter's benches simulate them (make wired).
* Bottom plates carry 2 fF a unit to substrate, 3.6 percent, plus 3 fF of wiring.
*wire Cw_sa_p sa_p vss 7f $ two units at 2 fF plus 3 fF wiring
*wire Cw_fa_p fa_p vss 7f $ as Cw_sa_p
*wire Cw_sa_n sa_n vss 7f $ as Cw_sa_p
*wire Cw_fa_n fa_n vss 7f $ as Cw_sa_p
*wire Cw_sb_p sb_p vss 7f $ as Cw_sa_p
*wire Cw_fb_p fb_p vss 7f $ as Cw_sa_p
*wire Cw_sb_n sb_n vss 7f $ as Cw_sa_p
*wire Cw_fb_n fb_n vss 7f $ as Cw_sa_p
* Top plates carry 20 um of wiring at 0.2 fF/um, the same on both sets.
*wire Cw_ta_p ta_p vss 4f $ 20 um at 0.2 fF/um
*wire Cw_ta_n ta_n vss 4f $ as Cw_ta_p
*wire Cw_tb_p tb_p vss 4f $ as Cw_ta_p
*wire Cw_tb_n tb_n vss 4f $ as Cw_ta_p
* Summing nodes run 30 um to the opamp, outputs 50 um along the array.
*wire Cw_sump sump vss 6f $ 30 um at 0.2 fF/um
*wire Cw_sumn sumn vss 6f $ as Cw_sump
*wire Cw_outp outp vss 10f $ 50 um at 0.2 fF/um
*wire Cw_outn outn vss 10f $ as Cw_outp
.ends sccore
