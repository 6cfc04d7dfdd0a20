* nerpipe start state of the converter decks

* Start the CMFB and the capacitor sets near their settled levels, so that no operating point is needed.
.ic v(xdut.xstage.xop.cmfb)=0.33 v(xdut.xstage.xop.cmref)=0.33
+ v(xdut.xstage.xop.r1c)=0.33 v(xdut.xstage.xop.r2c)=0.33
+ v(xdut.xstage.xop.r1p)=0.6 v(xdut.xstage.xop.r1n)=0.6
+ v(xdut.xstage.xop.r2p)=0.6 v(xdut.xstage.xop.r2n)=0.6
+ v(xdut.xstage.xop.x1p)=0.69 v(xdut.xstage.xop.x1n)=0.69
+ v(outp)=0.6 v(outn)=0.6 v(xdut.xstage.sump)=0.6 v(xdut.xstage.sumn)=0.6

* Converge each point to 1e-4 and give back part of the truncation tolerance that
* XSPICE takes away. With reltol 1e-3 the loosely converged charges made the
* truncation estimate collapse, and with the RC clock generator xtrtol 7 still
* stopped the converter at ss_cold when a comparator began to evaluate.
* Give every node a 1 TOhm path, so that a capacitor node cut off by its switches stays defined.
.option method=gear reltol=1e-4 xtrtol=3 rshunt=1e12
