* Shared gates

.subckt ng_inv a y vdd vss wn=0.5u wp=1u l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 $ sized per instance
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 $ twice XMN by default, equal edges
.ends ng_inv

.subckt ng_nand2 a b y vdd vss wn=1u wp=1u
XMN1 y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ series pair, default width doubled
XMN2 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ in parallel, default width as the inverter
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ as XMP1
.ends ng_nand2

.subckt ng_nor2 a b y vdd vss wn=0.5u wp=2u
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ in parallel, default width as the inverter
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMP1 mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ series pair, default width doubled
XMP2 y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ as XMP1
.ends ng_nor2

.subckt ng_nor3 a b c y vdd vss wn=0.5u wp=3u
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ in parallel, default width as the inverter
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMN3 y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMP1 mid1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ stack of three, default width tripled
XMP2 mid2 b mid1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ as XMP1
XMP3 y c mid2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ as XMP1
.ends ng_nor3
