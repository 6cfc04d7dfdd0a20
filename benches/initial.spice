* nerpipe start state of the converter decks

* Start the CMFB and the capacitor sets near their settled levels, so that no operating point is needed.
.ic v(xdut.xstage.xop.cmfb)=0.33 v(xdut.xstage.xop.cmref)=0.33
+ v(xdut.xstage.xop.r1c)=0.33 v(xdut.xstage.xop.r2c)=0.33
+ v(xdut.xstage.xop.r1p)=0.6 v(xdut.xstage.xop.r1n)=0.6
+ v(xdut.xstage.xop.r2p)=0.6 v(xdut.xstage.xop.r2n)=0.6
+ v(outp)=0.6 v(outn)=0.6 v(xdut.xstage.sump)=0.6 v(xdut.xstage.sumn)=0.6

* Relax the absolute tolerances, which the millivolt figures do not need, and keep the
* default truncation tolerance, which XSPICE cuts to 1 and so doubles the run time.
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13 rshunt=1e12
