* Bootstrapped input switch

* Pass vin to two bottom plates with the gate held near vin + vdd while on
.subckt sc_bootswitch vin outs outf on onb vdd vss

* Sample vin, 0.7 kOhm at 0.8 V ss_cold
XMS vin gate outs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.7 kOhm into the Cs bottom plate
XMF vin gate outf vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as XMS, into the Cf bottom plate

* Store vdd on the boost capacitor, 150 fF against about 25 fF on the gate side
XCB top bottom cap_cmim w=10u l=10u $ 150 fF, six times the gate side

* Charge the capacitor while off
XM2 bottom clamp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ grounds the bottom while off
XM3 top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 $ charges the top to vdd while off

* Lift the capacitor onto vin and the gate while on
XM4 bottom gate vin vss sg13_lv_nmos w=1u l=0.13u ng=1 $ lifts the bottom onto vin
XM5 gate mid top top sg13_lv_pmos w=2u l=0.13u ng=1 $ wider, the turn-on path of the gate

* Steer the gate of the lift switch
XM6 mid on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small, loads only the XM5 gate
XM7 mid on bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XM6
XM8 mid gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XM6

* Discharge the gate into the capacitor bottom. The cascode and the path
* through the bottom keep every device within vdd while the gate falls.
XM9 gate vdd knee vss sg13_lv_nmos w=1u l=0.13u ng=1 $ cascode of the gate discharge path
XM10 knee onb bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 $ gate discharge switch, as XM9

* Release the bottom clamp about 0.4 ns after the capacitor meets the gate, so the
* bottom does not dip below ground while the gate charges. Engage it at once.
* The slow pull-down is a long device with its gate on vdd, so the control
* edges do not kick the small clamp node past the rails.
XM11 clamp on slow vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ short switch, little gate charge on clamp
XM13 slow vdd vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 $ long channel, the 0.4 ns release delay
XM12 clamp on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ engages the clamp at once

* Add the floating well and the gate wiring (estimates)
* LVS of the drawn cell does not see the '*wire' lines; the converter's benches simulate them (make wired).
*wire Cwtop top vss 3f $ floating well of XM3 and XM5
*wire Cwgate gate vss 2f $ gate wiring to both switches
.ends sc_bootswitch
