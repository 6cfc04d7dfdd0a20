sccore bootstrapped switch

* Place an idle stage, because the switch cells are only supplied with sccore
Vcm vcm 0 0.6
XIDLE vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sccore

* Drive the sampling control as a_smp does, 38 ns on
Vdd vdd 0 {vdd}
Vsmp smp_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 38n 100n)
Rsmp smp_src smp 100
Xdrv smp on onb vdd 0 sc_driver wn1=0.5u wp1=1u wn2=1u wp2=2u

* Hold 0.4 V at the input, with 10 mV across one switch and two units on the other
Vin0 vin0 0 0.4
Vr0 outs0 vin0 10m
XC0a outf0 0 cap_cmim w=6u l=6u
XC0b outf0 0 cap_cmim w=6u l=6u
Xsw0 vin0 outs0 outf0 on onb vdd 0 sc_bootswitch

* Hold 0.5 V at the input, with 10 mV across one switch and two units on the other
Vin1 vin1 0 0.5
Vr1 outs1 vin1 10m
XC1a outf1 0 cap_cmim w=6u l=6u
XC1b outf1 0 cap_cmim w=6u l=6u
Xsw1 vin1 outs1 outf1 on onb vdd 0 sc_bootswitch

* Hold 0.6 V at the input, with 10 mV across one switch and two units on the other
Vin2 vin2 0 0.6
Vr2 outs2 vin2 10m
XC2a outf2 0 cap_cmim w=6u l=6u
XC2b outf2 0 cap_cmim w=6u l=6u
Xsw2 vin2 outs2 outf2 on onb vdd 0 sc_bootswitch

* Hold 0.7 V at the input, with 10 mV across one switch and two units on the other
Vin3 vin3 0 0.7
Vr3 outs3 vin3 10m
XC3a outf3 0 cap_cmim w=6u l=6u
XC3b outf3 0 cap_cmim w=6u l=6u
Xsw3 vin3 outs3 outf3 on onb vdd 0 sc_bootswitch

* Hold 0.8 V at the input, with 10 mV across one switch and two units on the other
Vin4 vin4 0 0.8
Vr4 outs4 vin4 10m
XC4a outf4 0 cap_cmim w=6u l=6u
XC4b outf4 0 cap_cmim w=6u l=6u
Xsw4 vin4 outs4 outf4 on onb vdd 0 sc_bootswitch

.option method=gear reltol=1e-4
.control
save v(vdd) v(smp) v(on) v(onb) i(Vr0) v(xsw0.gate) v(vin0) i(Vr1) v(xsw1.gate) v(vin1) i(Vr2) v(xsw2.gate) v(vin2) i(Vr3) v(xsw3.gate) v(vin3) i(Vr4) v(xsw4.gate) v(vin4) v(outs0) v(xsw0.top) v(xsw0.mid) v(xsw0.bottom) v(xsw0.knee) v(xsw0.clamp) v(outs4) v(xsw4.top) v(xsw4.mid) v(xsw4.bottom) v(xsw4.knee) v(xsw4.clamp)
tran 10p 200n

* Measure on-resistance and gate drive while tracking
meas tran cur_4 find i(Vr0) at=145n
let boot_ron_4 = -10m/cur_4
let vgs = v(xsw0.gate)-v(vin0)
meas tran boot_vgs_4 find vgs at=145n
print boot_ron_4 boot_vgs_4
meas tran cur_5 find i(Vr1) at=145n
let boot_ron_5 = -10m/cur_5
let vgs = v(xsw1.gate)-v(vin1)
meas tran boot_vgs_5 find vgs at=145n
print boot_ron_5 boot_vgs_5
meas tran cur_6 find i(Vr2) at=145n
let boot_ron_6 = -10m/cur_6
let vgs = v(xsw2.gate)-v(vin2)
meas tran boot_vgs_6 find vgs at=145n
print boot_ron_6 boot_vgs_6
meas tran cur_7 find i(Vr3) at=145n
let boot_ron_7 = -10m/cur_7
let vgs = v(xsw3.gate)-v(vin3)
meas tran boot_vgs_7 find vgs at=145n
print boot_ron_7 boot_vgs_7
meas tran cur_8 find i(Vr4) at=145n
let boot_ron_8 = -10m/cur_8
let vgs = v(xsw4.gate)-v(vin4)
meas tran boot_vgs_8 find vgs at=145n
print boot_ron_8 boot_vgs_8

* Measure switching delays from the control at mid-supply, 0.8 V input
let smp_rel = v(smp)/v(vdd)
let overdrive = v(xsw4.gate)-v(vin4)
meas tran t_smp_rise when smp_rel=0.5 rise=2
meas tran t_gate_on when overdrive=0.8 rise=2
meas tran t_smp_fall when smp_rel=0.5 fall=2
meas tran t_gate_off when overdrive=0.3 fall=2
let boot_on_delay_ns = 1e9*(t_gate_on - t_smp_rise)
let boot_off_delay_ns = 1e9*(t_gate_off - t_smp_fall)
print boot_on_delay_ns boot_off_delay_ns

* Measure the gate while off
meas tran gate_off max v(xsw4.gate) from=160n to=200n
let boot_gate_off_mv = 1000*gate_off
print boot_gate_off_mv

* Measure the worst gate-source, gate-drain and drain-source voltage of each
* device over both edges, at 0.4 and 0.8 V input
let oxide = 0
let channel = 0
let x = max(abs(v(xsw0.gate)-v(vin0)), abs(v(xsw0.gate)-v(outs0)))
meas tran ox_ms_0 max x from=5n to=200n
let x = abs(v(outs0)-v(vin0))
meas tran ds_ms_0 max x from=5n to=200n
let oxide = max(oxide, ox_ms_0)
let channel = max(channel, ds_ms_0)
let x = max(abs(v(xsw4.gate)-v(vin4)), abs(v(xsw4.gate)-v(outs4)))
meas tran ox_ms_4 max x from=5n to=200n
let x = abs(v(outs4)-v(vin4))
meas tran ds_ms_4 max x from=5n to=200n
let oxide = max(oxide, ox_ms_4)
let channel = max(channel, ds_ms_4)
let x = max(abs(v(xsw0.clamp)-0), abs(v(xsw0.clamp)-v(xsw0.bottom)))
meas tran ox_m2_0 max x from=5n to=200n
let x = abs(v(xsw0.bottom)-0)
meas tran ds_m2_0 max x from=5n to=200n
let oxide = max(oxide, ox_m2_0)
let channel = max(channel, ds_m2_0)
let x = max(abs(v(xsw4.clamp)-0), abs(v(xsw4.clamp)-v(xsw4.bottom)))
meas tran ox_m2_4 max x from=5n to=200n
let x = abs(v(xsw4.bottom)-0)
meas tran ds_m2_4 max x from=5n to=200n
let oxide = max(oxide, ox_m2_4)
let channel = max(channel, ds_m2_4)
let x = max(abs(v(xsw0.gate)-v(vdd)), abs(v(xsw0.gate)-v(xsw0.top)))
meas tran ox_m3_0 max x from=5n to=200n
let x = abs(v(xsw0.top)-v(vdd))
meas tran ds_m3_0 max x from=5n to=200n
let oxide = max(oxide, ox_m3_0)
let channel = max(channel, ds_m3_0)
let x = max(abs(v(xsw4.gate)-v(vdd)), abs(v(xsw4.gate)-v(xsw4.top)))
meas tran ox_m3_4 max x from=5n to=200n
let x = abs(v(xsw4.top)-v(vdd))
meas tran ds_m3_4 max x from=5n to=200n
let oxide = max(oxide, ox_m3_4)
let channel = max(channel, ds_m3_4)
let x = max(abs(v(xsw0.gate)-v(vin0)), abs(v(xsw0.gate)-v(xsw0.bottom)))
meas tran ox_m4_0 max x from=5n to=200n
let x = abs(v(xsw0.bottom)-v(vin0))
meas tran ds_m4_0 max x from=5n to=200n
let oxide = max(oxide, ox_m4_0)
let channel = max(channel, ds_m4_0)
let x = max(abs(v(xsw4.gate)-v(vin4)), abs(v(xsw4.gate)-v(xsw4.bottom)))
meas tran ox_m4_4 max x from=5n to=200n
let x = abs(v(xsw4.bottom)-v(vin4))
meas tran ds_m4_4 max x from=5n to=200n
let oxide = max(oxide, ox_m4_4)
let channel = max(channel, ds_m4_4)
let x = max(abs(v(xsw0.mid)-v(xsw0.top)), abs(v(xsw0.mid)-v(xsw0.gate)))
meas tran ox_m5_0 max x from=5n to=200n
let x = abs(v(xsw0.gate)-v(xsw0.top))
meas tran ds_m5_0 max x from=5n to=200n
let oxide = max(oxide, ox_m5_0)
let channel = max(channel, ds_m5_0)
let x = max(abs(v(xsw4.mid)-v(xsw4.top)), abs(v(xsw4.mid)-v(xsw4.gate)))
meas tran ox_m5_4 max x from=5n to=200n
let x = abs(v(xsw4.gate)-v(xsw4.top))
meas tran ds_m5_4 max x from=5n to=200n
let oxide = max(oxide, ox_m5_4)
let channel = max(channel, ds_m5_4)
let x = max(abs(v(on)-v(vdd)), abs(v(on)-v(xsw0.mid)))
meas tran ox_m6_0 max x from=5n to=200n
let x = abs(v(xsw0.mid)-v(vdd))
meas tran ds_m6_0 max x from=5n to=200n
let oxide = max(oxide, ox_m6_0)
let channel = max(channel, ds_m6_0)
let x = max(abs(v(on)-v(vdd)), abs(v(on)-v(xsw4.mid)))
meas tran ox_m6_4 max x from=5n to=200n
let x = abs(v(xsw4.mid)-v(vdd))
meas tran ds_m6_4 max x from=5n to=200n
let oxide = max(oxide, ox_m6_4)
let channel = max(channel, ds_m6_4)
let x = max(abs(v(on)-v(xsw0.bottom)), abs(v(on)-v(xsw0.mid)))
meas tran ox_m7_0 max x from=5n to=200n
let x = abs(v(xsw0.mid)-v(xsw0.bottom))
meas tran ds_m7_0 max x from=5n to=200n
let oxide = max(oxide, ox_m7_0)
let channel = max(channel, ds_m7_0)
let x = max(abs(v(on)-v(xsw4.bottom)), abs(v(on)-v(xsw4.mid)))
meas tran ox_m7_4 max x from=5n to=200n
let x = abs(v(xsw4.mid)-v(xsw4.bottom))
meas tran ds_m7_4 max x from=5n to=200n
let oxide = max(oxide, ox_m7_4)
let channel = max(channel, ds_m7_4)
let x = max(abs(v(xsw0.gate)-v(xsw0.bottom)), abs(v(xsw0.gate)-v(xsw0.mid)))
meas tran ox_m8_0 max x from=5n to=200n
let x = abs(v(xsw0.mid)-v(xsw0.bottom))
meas tran ds_m8_0 max x from=5n to=200n
let oxide = max(oxide, ox_m8_0)
let channel = max(channel, ds_m8_0)
let x = max(abs(v(xsw4.gate)-v(xsw4.bottom)), abs(v(xsw4.gate)-v(xsw4.mid)))
meas tran ox_m8_4 max x from=5n to=200n
let x = abs(v(xsw4.mid)-v(xsw4.bottom))
meas tran ds_m8_4 max x from=5n to=200n
let oxide = max(oxide, ox_m8_4)
let channel = max(channel, ds_m8_4)
let x = max(abs(v(vdd)-v(xsw0.knee)), abs(v(vdd)-v(xsw0.gate)))
meas tran ox_m9_0 max x from=5n to=200n
let x = abs(v(xsw0.gate)-v(xsw0.knee))
meas tran ds_m9_0 max x from=5n to=200n
let oxide = max(oxide, ox_m9_0)
let channel = max(channel, ds_m9_0)
let x = max(abs(v(vdd)-v(xsw4.knee)), abs(v(vdd)-v(xsw4.gate)))
meas tran ox_m9_4 max x from=5n to=200n
let x = abs(v(xsw4.gate)-v(xsw4.knee))
meas tran ds_m9_4 max x from=5n to=200n
let oxide = max(oxide, ox_m9_4)
let channel = max(channel, ds_m9_4)
let x = max(abs(v(onb)-v(xsw0.bottom)), abs(v(onb)-v(xsw0.knee)))
meas tran ox_m10_0 max x from=5n to=200n
let x = abs(v(xsw0.knee)-v(xsw0.bottom))
meas tran ds_m10_0 max x from=5n to=200n
let oxide = max(oxide, ox_m10_0)
let channel = max(channel, ds_m10_0)
let x = max(abs(v(onb)-v(xsw4.bottom)), abs(v(onb)-v(xsw4.knee)))
meas tran ox_m10_4 max x from=5n to=200n
let x = abs(v(xsw4.knee)-v(xsw4.bottom))
meas tran ds_m10_4 max x from=5n to=200n
let oxide = max(oxide, ox_m10_4)
let channel = max(channel, ds_m10_4)
let x = max(abs(v(on)-0), abs(v(on)-v(xsw0.clamp)))
meas tran ox_m11_0 max x from=5n to=200n
let x = abs(v(xsw0.clamp)-0)
meas tran ds_m11_0 max x from=5n to=200n
let oxide = max(oxide, ox_m11_0)
let channel = max(channel, ds_m11_0)
let x = max(abs(v(on)-0), abs(v(on)-v(xsw4.clamp)))
meas tran ox_m11_4 max x from=5n to=200n
let x = abs(v(xsw4.clamp)-0)
meas tran ds_m11_4 max x from=5n to=200n
let oxide = max(oxide, ox_m11_4)
let channel = max(channel, ds_m11_4)
let x = max(abs(v(on)-v(vdd)), abs(v(on)-v(xsw0.clamp)))
meas tran ox_m12_0 max x from=5n to=200n
let x = abs(v(xsw0.clamp)-v(vdd))
meas tran ds_m12_0 max x from=5n to=200n
let oxide = max(oxide, ox_m12_0)
let channel = max(channel, ds_m12_0)
let x = max(abs(v(on)-v(vdd)), abs(v(on)-v(xsw4.clamp)))
meas tran ox_m12_4 max x from=5n to=200n
let x = abs(v(xsw4.clamp)-v(vdd))
meas tran ds_m12_4 max x from=5n to=200n
let oxide = max(oxide, ox_m12_4)
let channel = max(channel, ds_m12_4)
let boot_oxide_max = oxide
let boot_channel_max = channel
let boot_oxide_over_vdd_mv = 1000*(oxide - v(vdd)[0])
print boot_oxide_max boot_channel_max boot_oxide_over_vdd_mv
.endc
.end
