* Stage switches

* Switch a top plate to vcm, 6.6 kOhm at 0.6 V ss_cold against 300 fF
* Keep it narrow. Its channel charge at turn-off splits between vcm and the top
* plate by the resistance of the output switches, which follows the signal, and
* at 10 um it bent the settled residue by up to 1.3 mV at ss_cold.
.subckt sc_tg_top a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=1.8u l=0.3u ng=1 $ little channel charge, 2.3 ns sampling time constant at ss_cold
XMP a onb b vdd sg13_lv_pmos w=1.8u l=0.3u ng=1 $ equal to XMN, balanced charge injection
.ends sc_tg_top

* Switch a top plate to the summing node, 5 kOhm at ss_cold. The NMOS carries
* most of the current at mid-rail, and a small PMOS keeps the opamp input light.
.subckt sc_tg_sum a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=3u l=0.3u ng=2 $ carries most of the current at mid-rail
XMP a onb b vdd sg13_lv_pmos w=1u l=0.3u ng=1 $ small, keeps the summing node light
.ends sc_tg_sum

* Switch a bottom plate to the output, 1.0 kOhm worst over 0.35 to 0.85 V at ss_cold
.subckt sc_tg_out a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=10u l=0.25u ng=4 $ wide, each bottom node carries the junctions of five switches
XMP a onb b vdd sg13_lv_pmos w=20u l=0.25u ng=8 $ twice XMN, so the resistance is flat around vcm
.ends sc_tg_out

* Switch a bottom plate to vrefp, vrefn or vcm, 2 kOhm at vcm ss_cold
.subckt sc_tg_ref a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=6u l=0.25u ng=2 $ strong at vrefn, 0.25 um for mid-rail
XMP a onb b vdd sg13_lv_pmos w=6u l=0.25u ng=2 $ strong at vrefp, equal to XMN
.ends sc_tg_ref
