Medrik recovery bench: hyperbolic ion tail, baseline after 500 ns
* ----------------------------------------------------------------------------
* benches/recovery.sp   ion-tail pulse out of the tube node
* ----------------------------------------------------------------------------
.include tube.inc
.include op.inc
.include ../cells/channel.sp

* supplies
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* threshold at 10 fC, hysteresis off, mid trim code, not calibrating
* A threshold of zero leaves the comparator balanced at its trip point, and the
* operating point then converges or not by chance; COMP plays no part here.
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

* ion tail: I0/(1 + t/t0), t0 = 10 ns, 80 fC in the first 20 ns, cut at 700 ns, 2 ns edges
.param tstart = 100n
.param t0ion  = 10n
.param i0ion  = 7.2819u   $ 80 fC / (t0 ln 3)
Bion     T     0  i = i0ion / (1 + max(time - tstart, 0)/t0ion)
+                     * min(max((time - tstart)/2n, 0), 1) * min(max((tstart + 702n - time)/2n, 0), 1)

* KLU solves the extracted cells' matrices about a quarter faster than Sparse
* with the same figures; a deck with .noise keeps Sparse, which KLU breaks.
.options method=gear reltol=1e-4 itl1=400 klu
* comparator decided low, as the positive threshold holds it
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0
.save v(xdut.d3p) v(xdut.d3n)

.control
* operating point first: the transient's own then starts from a solved state
op
tran 0.2n 1.7u 0 2n
let shaper = v(xdut.d3p) - v(xdut.d3n)
set wr_vecnames
set wr_singlescale
wrdata recovery.txt shaper
rusage time
.endc
.end
