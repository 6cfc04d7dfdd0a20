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

.subckt ng_oai21 a1 a2 b y vdd vss wn=2u wp=4u
XMN1 y a1 mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ parallel pair in series with XMN3, doubled
XMN2 y a2 mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMN3 mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMP1 up a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ series pair, doubled
XMP2 y a2 up vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ as XMP1
XMP3 y b vdd vdd sg13_lv_pmos w={wp/2} l=0.13u ng=1 $ alone, half of XMP1
.ends ng_oai21

.subckt ng_oai22 a1 a2 b1 b2 y vdd vss wn=2u wp=4u
XMN1 y a1 mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ two parallel pairs in series, doubled
XMN2 y a2 mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMN3 mid b1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMN4 mid b2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ as XMN1
XMP1 upa a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ two series pairs in parallel, doubled
XMP2 y a2 upa vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ as XMP1
XMP3 upb b1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ as XMP1
XMP4 y b2 upb vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ as XMP1
.ends ng_oai22
