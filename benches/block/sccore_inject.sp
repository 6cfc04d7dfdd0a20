sccore charge injection and driver power

* Hold supplies, references and the pixel
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Vrefp vrefp 0 0.8
Vrefn vrefn 0 0.4
Vpixp pixp 0 0.75
Vpixn pixn 0 0.45
Rpixp pixp vinp 2k
Rpixn pixn vinn 2k

* Hold the opamp side at vcm
Voutp outp 0 0.6
Voutn outn 0 0.6
Vsump sump 0 0.6
Vsumn sumn 0 0.6

* Drive the controls for two conversions, HP1 starting at 0 ns
* Set controls lag the phases by 0.3 ns and reference selects by 0.6 ns, as the
* gates of the clock generator and refsel would.
Vph1 ph1_src 0 pwl(0n 0 12n 0 12.2n {vdd} 60.5n {vdd} 60.7n 0 112n 0 112.2n {vdd} 160.5n {vdd} 160.7n 0 212n 0 212.2n {vdd} 260.5n {vdd} 260.7n 0 312n 0 312.2n {vdd} 360.5n {vdd} 360.7n 0 412n 0 412.2n {vdd} 460.5n {vdd} 460.7n 0 512n 0 512.2n {vdd} 560.5n {vdd} 560.7n 0 612n 0 612.2n {vdd} 660.5n {vdd} 660.7n 0 712n 0 712.2n {vdd} 760.5n {vdd} 760.7n 0 812n 0 812.2n {vdd} 860.5n {vdd} 860.7n 0 912n 0 912.2n {vdd} 960.5n {vdd} 960.7n 0)
Rph1 ph1_src ph1 100
Vph2 ph2_src 0 pwl(0n {vdd} 10.5n {vdd} 10.7n 0 62n 0 62.2n {vdd} 110.5n {vdd} 110.7n 0 162n 0 162.2n {vdd} 210.5n {vdd} 210.7n 0 262n 0 262.2n {vdd} 310.5n {vdd} 310.7n 0 362n 0 362.2n {vdd} 410.5n {vdd} 410.7n 0 462n 0 462.2n {vdd} 510.5n {vdd} 510.7n 0 562n 0 562.2n {vdd} 610.5n {vdd} 610.7n 0 662n 0 662.2n {vdd} 710.5n {vdd} 710.7n 0 762n 0 762.2n {vdd} 810.5n {vdd} 810.7n 0 862n 0 862.2n {vdd} 910.5n {vdd} 910.7n 0 962n 0 962.2n {vdd})
Rph2 ph2_src ph2 100
Vph1e ph1e_src 0 pwl(0n 0 12n 0 12.2n {vdd} 60n {vdd} 60.2n 0 112n 0 112.2n {vdd} 160n {vdd} 160.2n 0 212n 0 212.2n {vdd} 260n {vdd} 260.2n 0 312n 0 312.2n {vdd} 360n {vdd} 360.2n 0 412n 0 412.2n {vdd} 460n {vdd} 460.2n 0 512n 0 512.2n {vdd} 560n {vdd} 560.2n 0 612n 0 612.2n {vdd} 660n {vdd} 660.2n 0 712n 0 712.2n {vdd} 760n {vdd} 760.2n 0 812n 0 812.2n {vdd} 860n {vdd} 860.2n 0 912n 0 912.2n {vdd} 960n {vdd} 960.2n 0)
Rph1e ph1e_src ph1e 100
Vph2e ph2e_src 0 pwl(0n {vdd} 10n {vdd} 10.2n 0 62n 0 62.2n {vdd} 110n {vdd} 110.2n 0 162n 0 162.2n {vdd} 210n {vdd} 210.2n 0 262n 0 262.2n {vdd} 310n {vdd} 310.2n 0 362n 0 362.2n {vdd} 410n {vdd} 410.2n 0 462n 0 462.2n {vdd} 510n {vdd} 510.2n 0 562n 0 562.2n {vdd} 610n {vdd} 610.2n 0 662n 0 662.2n {vdd} 710n {vdd} 710.2n 0 762n 0 762.2n {vdd} 810n {vdd} 810.2n 0 862n 0 862.2n {vdd} 910n {vdd} 910.2n 0 962n 0 962.2n {vdd})
Rph2e ph2e_src ph2e 100
Va_smp a_smp_src 0 pwl(0n 0 12.3n 0 12.5n {vdd} 60.8n {vdd} 61n 0 512.3n 0 512.5n {vdd} 560.8n {vdd} 561n 0)
Ra_smp a_smp_src a_smp 100
Va_cso a_cso_src 0 pwl(0n 0 62.3n 0 62.5n {vdd} 110.8n {vdd} 111n 0 112.3n 0 112.5n {vdd} 160.8n {vdd} 161n 0 212.3n 0 212.5n {vdd} 260.8n {vdd} 261n 0 312.3n 0 312.5n {vdd} 360.8n {vdd} 361n 0 412.3n 0 412.5n {vdd} 460.8n {vdd} 461n 0 562.3n 0 562.5n {vdd} 610.8n {vdd} 611n 0 612.3n 0 612.5n {vdd} 660.8n {vdd} 661n 0 712.3n 0 712.5n {vdd} 760.8n {vdd} 761n 0 812.3n 0 812.5n {vdd} 860.8n {vdd} 861n 0 912.3n 0 912.5n {vdd} 960.8n {vdd} 961n 0)
Ra_cso a_cso_src a_cso 100
Va_cfo a_cfo_src 0 pwl(0n {vdd} 10.8n {vdd} 11n 0 62.3n 0 62.5n {vdd} 110.8n {vdd} 111n 0 112.3n 0 112.5n {vdd} 160.8n {vdd} 161n 0 162.3n 0 162.5n {vdd} 210.8n {vdd} 211n 0 212.3n 0 212.5n {vdd} 260.8n {vdd} 261n 0 262.3n 0 262.5n {vdd} 310.8n {vdd} 311n 0 312.3n 0 312.5n {vdd} 360.8n {vdd} 361n 0 362.3n 0 362.5n {vdd} 410.8n {vdd} 411n 0 412.3n 0 412.5n {vdd} 460.8n {vdd} 461n 0 462.3n 0 462.5n {vdd} 510.8n {vdd} 511n 0 562.3n 0 562.5n {vdd} 610.8n {vdd} 611n 0 612.3n 0 612.5n {vdd} 660.8n {vdd} 661n 0 662.3n 0 662.5n {vdd} 710.8n {vdd} 711n 0 712.3n 0 712.5n {vdd} 760.8n {vdd} 761n 0 762.3n 0 762.5n {vdd} 810.8n {vdd} 811n 0 812.3n 0 812.5n {vdd} 860.8n {vdd} 861n 0 862.3n 0 862.5n {vdd} 910.8n {vdd} 911n 0 912.3n 0 912.5n {vdd} 960.8n {vdd} 961n 0 962.3n 0 962.5n {vdd})
Ra_cfo a_cfo_src a_cfo 100
Vb_cso b_cso_src 0 pwl(0n 0 62.3n 0 62.5n {vdd} 110.8n {vdd} 111n 0 162.3n 0 162.5n {vdd} 210.8n {vdd} 211n 0 262.3n 0 262.5n {vdd} 310.8n {vdd} 311n 0 362.3n 0 362.5n {vdd} 410.8n {vdd} 411n 0 562.3n 0 562.5n {vdd} 610.8n {vdd} 611n 0 662.3n 0 662.5n {vdd} 710.8n {vdd} 711n 0 762.3n 0 762.5n {vdd} 810.8n {vdd} 811n 0 862.3n 0 862.5n {vdd} 910.8n {vdd} 911n 0)
Rb_cso b_cso_src b_cso 100
Vb_cfo b_cfo_src 0 pwl(0n 0 12.3n 0 12.5n {vdd} 60.8n {vdd} 61n 0 62.3n 0 62.5n {vdd} 110.8n {vdd} 111n 0 112.3n 0 112.5n {vdd} 160.8n {vdd} 161n 0 162.3n 0 162.5n {vdd} 210.8n {vdd} 211n 0 212.3n 0 212.5n {vdd} 260.8n {vdd} 261n 0 262.3n 0 262.5n {vdd} 310.8n {vdd} 311n 0 312.3n 0 312.5n {vdd} 360.8n {vdd} 361n 0 362.3n 0 362.5n {vdd} 410.8n {vdd} 411n 0 412.3n 0 412.5n {vdd} 460.8n {vdd} 461n 0 512.3n 0 512.5n {vdd} 560.8n {vdd} 561n 0 562.3n 0 562.5n {vdd} 610.8n {vdd} 611n 0 612.3n 0 612.5n {vdd} 660.8n {vdd} 661n 0 662.3n 0 662.5n {vdd} 710.8n {vdd} 711n 0 712.3n 0 712.5n {vdd} 760.8n {vdd} 761n 0 762.3n 0 762.5n {vdd} 810.8n {vdd} 811n 0 812.3n 0 812.5n {vdd} 860.8n {vdd} 861n 0 862.3n 0 862.5n {vdd} 910.8n {vdd} 911n 0 912.3n 0 912.5n {vdd} 960.8n {vdd} 961n 0)
Rb_cfo b_cfo_src b_cfo 100
Vb_clr b_clr_src 0 pwl(0n {vdd} 10.8n {vdd} 11n 0 462.3n 0 462.5n {vdd} 510.8n {vdd} 511n 0 962.3n 0 962.5n {vdd})
Rb_clr b_clr_src b_clr 100
Va_rp a_rp_src 0 pwl(0n {vdd} 11.1n {vdd} 11.3n 0 162.6n 0 162.8n {vdd} 211.1n {vdd} 211.3n 0 462.6n 0 462.8n {vdd} 511.1n {vdd} 511.3n 0 662.6n 0 662.8n {vdd} 711.1n {vdd} 711.3n 0 962.6n 0 962.8n {vdd})
Ra_rp a_rp_src a_rp 100
Va_rc a_rc_src 0 pwl(0n 0 262.6n 0 262.8n {vdd} 311.1n {vdd} 311.3n 0 762.6n 0 762.8n {vdd} 811.1n {vdd} 811.3n 0)
Ra_rc a_rc_src a_rc 100
Va_rn a_rn_src 0 pwl(0n 0 362.6n 0 362.8n {vdd} 411.1n {vdd} 411.3n 0 862.6n 0 862.8n {vdd} 911.1n {vdd} 911.3n 0)
Ra_rn a_rn_src a_rn 100
Vb_rp b_rp_src 0 pwl(0n 0 112.6n 0 112.8n {vdd} 161.1n {vdd} 161.3n 0 412.6n 0 412.8n {vdd} 461.1n {vdd} 461.3n 0 612.6n 0 612.8n {vdd} 661.1n {vdd} 661.3n 0 912.6n 0 912.8n {vdd} 961.1n {vdd} 961.3n 0)
Rb_rp b_rp_src b_rp 100
Vb_rc b_rc_src 0 pwl(0n 0 12.6n 0 12.8n {vdd} 61.1n {vdd} 61.3n 0 312.6n 0 312.8n {vdd} 361.1n {vdd} 361.3n 0 512.6n 0 512.8n {vdd} 561.1n {vdd} 561.3n 0 812.6n 0 812.8n {vdd} 861.1n {vdd} 861.3n 0)
Rb_rc b_rc_src b_rc 100
Vb_rn b_rn_src 0 pwl(0n 0 212.6n 0 212.8n {vdd} 261.1n {vdd} 261.3n 0 712.6n 0 712.8n {vdd} 761.1n {vdd} 761.3n 0)
Rb_rn b_rn_src b_rn 100

Xdut vinp vinn sump sumn outp outn vrefp vrefn vcm ph1 ph2 ph1e ph2e a_smp a_cso a_cfo a_rp a_rc a_rn b_cso b_cfo b_clr b_rp b_rc b_rn vdd 0 sccore

.option method=gear reltol=1e-4
.control
save v(vdd) i(Vdd) v(xdut.sa_p) v(xdut.sa_n) v(xdut.fa_p) v(xdut.fa_n) v(ph1e) v(ph1) v(a_cso) v(xdut.ph1e_buf) v(xdut.ph1e_bar) v(xdut.ph1_bar) v(xdut.a_cso_buf) v(xdut.ta_p) v(xdut.ta_n) v(xdut.tb_p) v(xdut.tb_n)
tran 20p 1u

* Measure how closely set A has tracked the 0.3 V pixel when its top plate opens
meas tran smp_sp find v(xdut.sa_p) at=559.5n
meas tran smp_sn find v(xdut.sa_n) at=559.5n
meas tran smp_fp find v(xdut.fa_p) at=559.5n
meas tran smp_fn find v(xdut.fa_n) at=559.5n
let track_cs_err_mv = 1000*(smp_sp - smp_sn - 0.3)
let track_cf_err_mv = 1000*(smp_fp - smp_fn - 0.3)
print track_cs_err_mv track_cf_err_mv

* Measure the top-plate step as each set stops sampling, second conversion
* A leaves the pixel in HP1, B leaves the held sample in HP2, A leaves a residue in HP3
meas tran pre_a_pixel_p find v(xdut.ta_p) at=559.5n
meas tran post_a_pixel_p find v(xdut.ta_p) at=560.7n
meas tran pre_a_pixel_n find v(xdut.ta_n) at=559.5n
meas tran post_a_pixel_n find v(xdut.ta_n) at=560.7n
let inj_a_pixel_p_mv = 1000*(post_a_pixel_p - pre_a_pixel_p)
let inj_a_pixel_n_mv = 1000*(post_a_pixel_n - pre_a_pixel_n)
let inj_a_pixel_diff_mv = inj_a_pixel_p_mv - inj_a_pixel_n_mv
print inj_a_pixel_p_mv inj_a_pixel_n_mv inj_a_pixel_diff_mv
meas tran pre_b_p find v(xdut.tb_p) at=609.5n
meas tran post_b_p find v(xdut.tb_p) at=610.7n
meas tran pre_b_n find v(xdut.tb_n) at=609.5n
meas tran post_b_n find v(xdut.tb_n) at=610.7n
let inj_b_p_mv = 1000*(post_b_p - pre_b_p)
let inj_b_n_mv = 1000*(post_b_n - pre_b_n)
let inj_b_diff_mv = inj_b_p_mv - inj_b_n_mv
print inj_b_p_mv inj_b_n_mv inj_b_diff_mv
meas tran pre_a_p find v(xdut.ta_p) at=659.5n
meas tran post_a_p find v(xdut.ta_p) at=660.7n
meas tran pre_a_n find v(xdut.ta_n) at=659.5n
meas tran post_a_n find v(xdut.ta_n) at=660.7n
let inj_a_p_mv = 1000*(post_a_p - pre_a_p)
let inj_a_n_mv = 1000*(post_a_n - pre_a_n)
let inj_a_diff_mv = inj_a_p_mv - inj_a_n_mv
print inj_a_p_mv inj_a_n_mv inj_a_diff_mv
let inj_ab_cm_mv = (inj_a_p_mv + inj_a_n_mv - inj_b_p_mv - inj_b_n_mv)/2
let inj_ab_diff_mv = inj_a_diff_mv - inj_b_diff_mv
print inj_ab_cm_mv inj_ab_diff_mv

* Measure driver delays at falling edges of the first conversion
let half = v(vdd)[0]/2
meas tran t_ph1e when v(ph1e)=half fall=4
meas tran t_ph1e_buf when v(xdut.ph1e_buf)=half fall=4
meas tran t_ph1e_bar when v(xdut.ph1e_bar)=half rise=4
meas tran t_ph1 when v(ph1)=half fall=4
meas tran t_ph1_bar when v(xdut.ph1_bar)=half rise=4
meas tran t_cso when v(a_cso)=half fall=3
meas tran t_cso_buf when v(xdut.a_cso_buf)=half fall=3
let drv_top_ns = 1e9*(t_ph1e_buf - t_ph1e)
let drv_top_skew_ns = 1e9*(t_ph1e_buf - t_ph1e_bar)
let drv_sum_ns = 1e9*(t_ph1_bar - t_ph1)
let drv_out_ns = 1e9*(t_cso_buf - t_cso)
print drv_top_ns drv_top_skew_ns drv_sum_ns drv_out_ns

* Measure supply power over the second conversion
meas tran idd_avg avg i(Vdd) from=500n to=1000n
meas tran vdd_level find v(vdd) at=500n
let power_uw = -1e6*idd_avg*vdd_level
print power_uw
.endc
.end
