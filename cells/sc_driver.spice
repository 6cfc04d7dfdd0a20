* Switch driver

* Make both gate phases of one control
.subckt sc_driver in on onb vdd vss wn1=0.5u wp1=1u wn2=1u wp2=2u
XMN1 onb in vss vss sg13_lv_nmos w={wn1} l=0.13u ng=1 $ sized per instance for the onb load
XMP1 onb in vdd vdd sg13_lv_pmos w={wp1} l=0.13u ng=1 $ twice XMN1 in every use, equal edges
XMN2 on onb vss vss sg13_lv_nmos w={wn2} l=0.13u ng=1 $ sized per instance for the on load
XMP2 on onb vdd vdd sg13_lv_pmos w={wp2} l=0.13u ng=1 $ twice XMN2 in every use, equal edges
.ends sc_driver

* Make the low gate phase only, where the control drives the NMOS gates itself
.subckt sc_driver1 in onb vdd vss wn=0.5u wp=1u
XMN onb in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ sized per instance for the onb load
XMP onb in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ twice XMN, equal edges
.ends sc_driver1
