Medrik start-up bench: supply ramp to every operating point
* ----------------------------------------------------------------------------
* benches/startup.sp   settling to the operating point after power-up
* ----------------------------------------------------------------------------
.include tube.inc
.include op.inc
.include ../cells/channel.sp

* supplies ramp from zero in 1 us, bias present
* Each source's DC value is its final one: the operating point that the
* transient must reach is solved with it first.
Vdda     VDDA  0  dc {vdd}  pwl(0 0 1u {vdd})
Vddd     VDDD  0  dc {vddd} pwl(0 0 1u {vddd})

* 10 fC threshold, so that the comparator is decided at the operating point;
* hysteresis off, mid trim code, not calibrating
Vthp     THPS  0  dc {vdd/2+0.055} pwl(0 0 1u {vdd/2+0.055})
Vthn     THNS  0  dc {vdd/2-0.055} pwl(0 0 1u {vdd/2-0.055})
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k
Iihys    VDDA  IHYS 0
Bt5      T5    0  v = v(VDDD)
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
* The node sets guide the operating point, the comparator decided low as the
* threshold holds it. ngspice would start the transient from them too, so
* every node that has one starts from zero instead.
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0
.ic v(in)=0 v(inb)=0 v(xdut.pa)=0 v(xdut.pd)=0 v(xdut.xdisc.o3)=0 v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)=0 v(comp)=0
.ic v(xdut.t5a)=0 v(xdut.t5b)=0 v(xdut.t4a)=0 v(xdut.t4b)=0 v(xdut.t3a)=0 v(xdut.t3b)=0
.ic v(xdut.t2a)=0 v(xdut.t2b)=0 v(xdut.t1a)=0 v(xdut.t1b)=0 v(xdut.t0a)=0 v(xdut.t0b)=0
.ic v(xdut.cala)=0 v(xdut.calb)=0 v(xdut.xdac.g5)=0 v(xdut.xdac.g4)=0 v(xdut.xdac.g3)=0 v(xdut.xdac.g2)=0
.ic v(xdut.xdac.g1)=0 v(xdut.xdac.g0)=0 v(xdut.xdac.gf)=0 v(xdut.xdac.gc)=0
.save v(xdut.ibdac) v(in) v(inb) v(xdut.pa) v(xdut.pd) v(xdut.xcore.d2p) v(xdut.xcore.d2n) v(xdut.d3p) v(xdut.d3n) v(xdut.d4p) v(xdut.d4n) i(vdda)

.control
* schedule, set before any analysis so that every plot sees it
let tramp = 0
let tend  = 12u

* the operating point at the final supplies, each watched node's target
op
let in_op = v(in)
let inb_op = v(inb)
let papd_op = v(xdut.pa) - v(xdut.pd)
let cm2_op = (v(xdut.xcore.d2p) + v(xdut.xcore.d2n))/2
let cm3_op = (v(xdut.d3p) + v(xdut.d3n))/2
let cm4_op = (v(xdut.d4p) + v(xdut.d4n))/2
let dacgate_op = v(xdut.ibdac)
let idda_op = -i(vdda)
echo in = $&in_op > startup_op.txt
echo inb = $&inb_op >> startup_op.txt
echo papd = $&papd_op >> startup_op.txt
echo cm2 = $&cm2_op >> startup_op.txt
echo cm3 = $&cm3_op >> startup_op.txt
echo cm4 = $&cm4_op >> startup_op.txt
echo dacgate = $&dacgate_op >> startup_op.txt
echo idda = $&idda_op >> startup_op.txt

* power-up from zero, at most 5 ns a step as in the channel and supply decks
* (doc/failures.md, entry 80)
tran 1n $&tend 0 5n uic

let in = v(in)
let inb = v(inb)
let papd = v(xdut.pa) - v(xdut.pd)
let cm2 = (v(xdut.xcore.d2p) + v(xdut.xcore.d2n))/2
let cm3 = (v(xdut.d3p) + v(xdut.d3n))/2
let cm4 = (v(xdut.d4p) + v(xdut.d4n))/2
let idda = -i(vdda)
* the DAC's unit current, by its mirror's gate
let dacgate = v(xdut.ibdac)
set wr_vecnames
set wr_singlescale
wrdata startup.txt in inb papd cm2 cm3 cm4 dacgate idda
echo ramp = $&tramp > startup_times.txt
echo end = $&tend >> startup_times.txt
rusage time
.endc
.end
