Medrik channel at rest: loop gains and saturation margins
* ----------------------------------------------------------------------------
* benches/rest.sp   quiescent channel, mid trim code
* ----------------------------------------------------------------------------
* medrik/loops.py runs this circuit once for each loop, with the loop opened
* at a gate by a large inductor and driven through a large capacitor;
* medrik/margins.py reads its operating point.
.include tube.inc
.include op.inc
.include ../cells/channel.sp

* supplies
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* threshold at 10 fC, hysteresis off, mid trim code, not calibrating
* A threshold of zero leaves the comparator balanced at its trip point, and the
* operating point then converges or not by chance.
Vthp     THPS  0  {vdd/2+0.055}
Vthn     THNS  0  {vdd/2-0.055}
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k
Iihys    VDDA  IHYS 0
Vt5      T5    0  {vddd}
Vt4      T4    0  0
Vt3      T3    0  0
Vt2      T2    0  0
Vt1      T1    0  0
Vt0      T0    0  0
Vcal     CAL   0  0
Vinj     INJ   0  0

* KLU solves the extracted cells' matrices about a quarter faster than Sparse
* with the same figures; a deck with .noise keeps Sparse, which KLU breaks.
.options method=gear reltol=1e-4 itl1=400 klu
* comparator decided low, as the positive threshold holds it
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0
.end
