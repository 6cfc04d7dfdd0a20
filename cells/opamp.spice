* Two-stage Miller opamp
.subckt opamp inp inn outp outn vcm ibias ph1 ph2 vdd vss

* Bias reference
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2              ; 10 uA diode
XMTP tailp ibias vss vss sg13_lv_nmos w=4.8u l=1u ng=2            ; 12 uA a side, 24 uA steered in slew
XMTN tailn ibias vss vss sg13_lv_nmos w=4.8u l=1u ng=2            ; as XMTP

* Input pair, degenerated, and NMOS cascodes
XMIP s1p inp tailp vss sg13_lv_nmos w=8u l=1u ng=4                ; weak inversion, gm/Id near 16
XMIN s1n inn tailn vss sg13_lv_nmos w=8u l=1u ng=4                ; as XMIP
XRDG tailp tailn vss rhigh w=0.5u l=2.2u                          ; 6.8 kOhm, trades gm/Id for tail current and slew
XMCP x1p vbnc s1p vss sg13_lv_nmos w=8u l=0.5u ng=4               ; cascode at the input pair's width
XMCN x1n vbnc s1n vss sg13_lv_nmos w=8u l=0.5u ng=4               ; as XMCP

* PMOS cascodes and loads
XMQP x1p vbpc a1p vdd sg13_lv_pmos w=4u l=0.25u ng=2              ; cascode at the load's width
XMQN x1n vbpc a1n vdd sg13_lv_pmos w=4u l=0.25u ng=2              ; as XMQP
XMLP a1p cmc vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2                ; 12 uA, 4:1 to the amplifier's load
XMLN a1n cmc vdd vdd sg13_lv_pmos w=4u l=0.25u ng=2               ; as XMLP

* First-stage common-mode amplifier, holds x1p and x1n around vbp
XMAP cmx x1p tc1 vss sg13_lv_nmos w=2u l=1u ng=1                   ; gates only on x1, so mismatch gives
XMAR1 cmc vbp tc1 vss sg13_lv_nmos w=2u l=1u ng=1                 ; offset and no differential load
XMAN cmx x1n tc2 vss sg13_lv_nmos w=2u l=1u ng=1                  ; as XMAP
XMAR2 cmc vbp tc2 vss sg13_lv_nmos w=2u l=1u ng=1                 ; as XMAR1
XMAT1 tc1 ibias vss vss sg13_lv_nmos w=1.2u l=1u ng=1             ; 3 uA
XMAT2 tc2 ibias vss vss sg13_lv_nmos w=1.2u l=1u ng=1             ; as XMAT1
XMAD ad cmc vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1                ; diode load of the amplifier, 1/4 of XMLP
XMAQ cmc vbpc ad vdd sg13_lv_pmos w=1u l=0.25u ng=1                ; cascode replica, so the 4:1 holds
XMDD dx cmx vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1                 ; dummy load, equal drain voltages in the pairs
XMDQ cmx vbpc dx vdd sg13_lv_pmos w=1u l=0.25u ng=1               ; cascode of the dummy, as XMAQ

* Output stage
XMOP outp x1p vdd vdd sg13_lv_pmos w=26u l=0.25u ng=13            ; 26:1 to the vbp diode, 80 uA
XMON outn x1n vdd vdd sg13_lv_pmos w=26u l=0.25u ng=13            ; as XMOP
XMKP outp vbn2 kp vss sg13_lv_nmos w=26u l=0.5u ng=13             ; sink cascode, the NMOS alone has too little ro
XMKN outn vbn2 kn vss sg13_lv_nmos w=26u l=0.5u ng=13             ; as XMKP
XMFP kp cmref vss vss sg13_lv_nmos w=28u l=1u ng=14               ; half of each sink follows the replica, so cmfb
XMFN kn cmref vss vss sg13_lv_nmos w=28u l=1u ng=14               ; has less gate to drive and the refresh converges fast
XMSP kp cmfb vss vss sg13_lv_nmos w=28u l=1u ng=14                ; other half of the sink, driven by cmfb
XMSN kn cmfb vss vss sg13_lv_nmos w=28u l=1u ng=14                ; as XMSP

* Miller compensation
XRZP x1p zp vss rppd w=1u l=50u                                   ; 13 kOhm, zero near 90 MHz adds phase at crossover
XRZN x1n zn vss rppd w=1u l=50u                                   ; as XRZP
XCCP zp outp cap_cmim w=10u l=10u                                 ; 152 fF, splits the poles on the stage's 0.45 pF load
XCCN zn outn cap_cmim w=10u l=10u                                 ; as XCCP

* PMOS cascode bias
XMBP vbp vbp vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1               ; output device replica, 3 uA
XRBP vbp vbpc vss rhigh w=0.5u l=27u                              ; 80 kOhm, about 0.2 V across the loads
XMBPS vbpc ibias vss vss sg13_lv_nmos w=1.2u l=1u ng=1            ; 3 uA

* NMOS cascode bias, referred to vcm
XMBNS vbnc vbp vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1           ; 1.5 uA
XMBC vbnc vbnc nrep vss sg13_lv_nmos w=1u l=0.5u ng=1             ; cascode replica
XRBN nrep nfol vss rhigh w=0.5u l=36u                             ; 100 kOhm, sets 0.15 V across the input pair
XMBF vdd vcm nfol vss sg13_lv_nmos w=1u l=1u ng=1                 ; input replica, its source follows the tail
XMBFS nfol ibias vss vss sg13_lv_nmos w=1.2u l=1u ng=1            ; 3 uA

* Sink cascode bias
XMBKS vbn2 vbp vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1             ; 3 uA
XMBK vbn2 vbn2 nsk vss sg13_lv_nmos w=1u l=0.5u ng=1              ; sink cascode replica
XRBK nsk vss vss rhigh w=0.5u l=21u                               ; 62 kOhm, sets 0.2 V across the sinks

* Common-mode reference for the sinks
* Sense the first-stage common mode with two crossed series pairs. Their sum
* is even in x1p - x1n, and a saturated stage turns one device of each pair
* off, so cmref falls. Parallel devices summed their currents instead, and
* after an over-range input cmref rose and pulled both outputs to ground.
* The replica runs at 1/13 of the output stage, because at 1/6.5 it put
* 8.8 um of gate on each x1 node and cost 1.5 degrees of phase margin.
XMRA1 rma x1p vdd vdd sg13_lv_pmos w=2.3u l=0.25u ng=1            ; series pair, width trimmed to 6 mV of CM error
XMRA2 cmref x1n rma vdd sg13_lv_pmos w=2.3u l=0.25u ng=1          ; as XMRA1
XMRB1 rmb x1n vdd vdd sg13_lv_pmos w=2.3u l=0.25u ng=1            ; as XMRA1, gates crossed
XMRB2 cmref x1p rmb vdd sg13_lv_pmos w=2.3u l=0.25u ng=1          ; as XMRA1, gates crossed
XMRK cmref vbn2 krep vss sg13_lv_nmos w=2u l=0.5u ng=1            ; sink cascode replica at 1/13
XMRN krep cmref vss vss sg13_lv_nmos w=4.7u l=1u ng=2             ; 9 % over 1/13 to offset the replica's larger Vds

* Phase complements
XMI1N ph1b ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; phase inverter, six 1 um switch gates
XMI1P ph1b ph1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             ; twice XMI1N, equal edges
XMI2N ph2b ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; as XMI1N
XMI2P ph2b ph2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1             ; as XMI1P

* Common-mode sense capacitors
XCSP cmfb outp cap_cmim w=4.5u l=4.5u                             ; 31 fF
XCSN cmfb outn cap_cmim w=4.5u l=4.5u                             ; as XCSP

* Refresh set 1, recharged in ph1 and sensing in ph2
XCR1P r1c r1p cap_cmim w=4.5u l=4.5u                              ; 31 fF
XCR1N r1c r1n cap_cmim w=4.5u l=4.5u                              ; as XCR1P
XS1PVN r1p ph1 vcm vss sg13_lv_nmos w=1u l=0.2u ng=1              ; small, loads are 31 fF capacitors
XS1PVP r1p ph1b vcm vdd sg13_lv_pmos w=1u l=0.2u ng=1             ; as XS1PVN
XS1NVN r1n ph1 vcm vss sg13_lv_nmos w=1u l=0.2u ng=1              ; as XS1PVN
XS1NVP r1n ph1b vcm vdd sg13_lv_pmos w=1u l=0.2u ng=1             ; as XS1PVN
XS1CRN r1c ph1 cmref vss sg13_lv_nmos w=1u l=0.2u ng=1            ; as XS1PVN
XS1CRP r1c ph1b cmref vdd sg13_lv_pmos w=1u l=0.2u ng=1           ; as XS1PVN
XS1PON r1p ph2 outp vss sg13_lv_nmos w=1u l=0.2u ng=1             ; as XS1PVN
XS1POP r1p ph2b outp vdd sg13_lv_pmos w=1u l=0.2u ng=1            ; as XS1PVN
XS1NON r1n ph2 outn vss sg13_lv_nmos w=1u l=0.2u ng=1             ; as XS1PVN
XS1NOP r1n ph2b outn vdd sg13_lv_pmos w=1u l=0.2u ng=1            ; as XS1PVN
XS1CFN r1c ph2 cmfb vss sg13_lv_nmos w=1u l=0.2u ng=1             ; as XS1PVN
XS1CFP r1c ph2b cmfb vdd sg13_lv_pmos w=1u l=0.2u ng=1            ; as XS1PVN

* Refresh set 2, recharged in ph2 and sensing in ph1
XCR2P r2c r2p cap_cmim w=4.5u l=4.5u                              ; as XCR1P
XCR2N r2c r2n cap_cmim w=4.5u l=4.5u                              ; as XCR1P
XS2PVN r2p ph2 vcm vss sg13_lv_nmos w=1u l=0.2u ng=1              ; as XS1PVN
XS2PVP r2p ph2b vcm vdd sg13_lv_pmos w=1u l=0.2u ng=1             ; as XS1PVN
XS2NVN r2n ph2 vcm vss sg13_lv_nmos w=1u l=0.2u ng=1              ; as XS1PVN
XS2NVP r2n ph2b vcm vdd sg13_lv_pmos w=1u l=0.2u ng=1             ; as XS1PVN
XS2CRN r2c ph2 cmref vss sg13_lv_nmos w=1u l=0.2u ng=1            ; as XS1PVN
XS2CRP r2c ph2b cmref vdd sg13_lv_pmos w=1u l=0.2u ng=1           ; as XS1PVN
XS2PON r2p ph1 outp vss sg13_lv_nmos w=1u l=0.2u ng=1             ; as XS1PVN
XS2POP r2p ph1b outp vdd sg13_lv_pmos w=1u l=0.2u ng=1            ; as XS1PVN
XS2NON r2n ph1 outn vss sg13_lv_nmos w=1u l=0.2u ng=1             ; as XS1PVN
XS2NOP r2n ph1b outn vdd sg13_lv_pmos w=1u l=0.2u ng=1            ; as XS1PVN
XS2CFN r2c ph1 cmfb vss sg13_lv_nmos w=1u l=0.2u ng=1             ; as XS1PVN
XS2CFP r2c ph1b cmfb vdd sg13_lv_pmos w=1u l=0.2u ng=1            ; as XS1PVN

* Leak cmfb to cmref so that the operating point exists. It passes below 1 nA
* at ff_hot, a time constant of microseconds against the 50 ns refresh.
XMLK cmfb cmref cmref vss sg13_lv_nmos w=0.15u l=1u ng=1          ; narrow and long, leaks below 1 nA

* Estimated wire loads, 0.2 fF/um of routing
* LVS of the drawn cell does not see the '*wire' lines; the converter's benches simulate them (make wired).
*wire Cwx1p x1p vss 4f                                                  ; about 20 um of routing
*wire Cwx1n x1n vss 4f                                                  ; as Cwx1p
*wire Cwop outp vss 8f                                                  ; about 40 um of routing
*wire Cwon outn vss 8f                                                  ; as Cwop
*wire Cwcm cmfb vss 4f                                                  ; about 20 um of routing
.ends opamp
