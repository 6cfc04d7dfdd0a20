* Residue comparator
.include gates.spice

.subckt comparator inp inn refp refn vcm last rst outp outn vdd vss

* Make the evaluate clock and the last select
XIclk rst clk vdd vss ng_inv wn=2u wp=4u $ tail and four precharge gates
XIlast last last_b vdd vss ng_inv

* Move the reference gates to vcm for the last decision
XMtpn refp last_b gp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no current
XMtpp refp last gp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMtpn
XMtcpn vcm last gp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMtpn
XMtcpp vcm last_b gp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMtpn
XMtnn refn last_b gn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMtpn
XMtnp refn last gn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMtpn
XMtcnn vcm last gn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMtpn
XMtcnp vcm last_b gn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMtpn

* Switch the tail
XMtail tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sized with the pair, a wider tail lowers the threshold

* Compare the inputs, four units a side
* The unit length of 0.18 um holds the threshold within 11 mV of Vref/4 over
* corners. At 0.13 um the threshold reads up to 28 mV high and at 0.25 um up to
* 15 mV low, as the reference pair leaves its square-law region.
XMip1 xp inp tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ width for offset, 10 fF of input
XMip2 xp inp tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ as XMip1
XMip3 xp inp tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ as XMip1
XMip4 xp inp tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ as XMip1
XMin1 xn inn tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ matches XMip1
XMin2 xn inn tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ matches XMip1
XMin3 xn inn tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ matches XMip1
XMin4 xn inn tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ matches XMip1

* Subtract a quarter of the reference, one unit a side, crossed
XMrn xp gn tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ 1 unit, threshold (refp-refn)/4
XMrp xn gp tail vss sg13_lv_nmos w=1u l=0.18u ng=1 $ as XMrn

* Regenerate
XMlp dp dn xp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ regenerates in about 0.3 ns
XMln dn dp xn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMlp
XMup dp dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ latch pull-up, as XMlp
XMun dn dp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMup

* Precharge while rst is high
XMcp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ resets in well under 1 ns
XMcn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMcp
XMsp xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMcp, precharges xp
XMsn xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as XMsp

* Buffer the decision nodes
* The latch gates must not load dp and dn directly, because their input
* capacitance depends on the held decision and gives 15 to 30 mV of hysteresis.
XIsp dp sp vdd vss ng_inv wn=0.5u wp=0.5u $ low threshold, ignores the common-mode dip
XIsn dn sn vdd vss ng_inv wn=0.5u wp=0.5u $ as XIsp

* Hold the decision until the next one
XNp sn outn outp vdd vss ng_nor2 wn=0.5u wp=1u $ drives refsel and 10 fF of wire
XNn sp outp outn vdd vss ng_nor2 wn=0.5u wp=1u $ as XNp

* Estimated wiring of the regenerating nodes, from a compact drawing of
* the latch; without it the decision edge has no capacitance to limit it.
Cwdp dp vss 1f $ latch drain to buffer input, about 10 um of metal 1
Cwdn dn vss 1f $ as Cwdp
Cwxp xp vss 0.5f $ input drains to latch sources, about 5 um
Cwxn xn vss 0.5f $ as Cwxp
Cwtail tail vss 0.5f $ shared source of the input and reference pairs
Cwsp sp vss 0.5f $ buffer to latch gate
Cwsn sn vss 0.5f $ as Cwsp

.ends comparator
