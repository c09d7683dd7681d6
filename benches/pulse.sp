Medrik pulse bench: 10, 30, 55 and 80 fC through the tube network
* ----------------------------------------------------------------------------
* benches/pulse.sp   pulse response at the shaper output
* ----------------------------------------------------------------------------
.include tube.inc
.include op.inc
.include ../cells/channel.sp

* supplies
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* threshold at 10 fC, hysteresis off, trim at mid code, not calibrating
* A threshold of zero leaves the comparator balanced at its trip point, and the
* operating point then converges or not by chance; COMP plays no part here.
Vthp     THPS  0  {vdd/2+0.055}
Rthp     THPS  THP  1k
Vthn     THNS  0  {vdd/2-0.055}
Rthn     THNS  THN  1k
Iihys    VDDD  IHYS 0
Vt5      T5    0  {vddd}
Vt4      T4    0  0
Vt3      T3    0  0
Vt2      T2    0  0
Vt1      T1    0  0
Vt0      T0    0  0
Vcal     CAL   0  0

* injection step, negative, 2 ns edge at 100 ns; the amplitude is set per run
Vinj     INJ   0  pwl(0 0 100n 0 102n -0.2)

* KLU solves the extracted cells' matrices about a quarter faster than Sparse
* with the same figures; a deck with .noise keeps Sparse, which KLU breaks.
.options method=gear reltol=1e-4 itl1=400 klu
* comparator decided low, as the positive threshold holds it
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0
.save v(xdut.d3p) v(xdut.d3n) i(vqsense) v(inj)

.control
let steps = vector(4)
let steps[0] = 0.2
let steps[1] = 0.6
let steps[2] = 1.1
let steps[3] = 1.6
set wr_vecnames
set wr_singlescale
let run = 0
* operating point first: the transient's own then starts from a solved state
op
while run < 4
  let amplitude = -steps[run]
  alter @vinj[pwl] = [ 0 0 100n 0 102n $&amplitude ]
  tran 0.1n 420n 0 0.5n
  let shaper = v(xdut.d3p) - v(xdut.d3n)
  let current = i(vqsense)
  let inj = v(inj)
  let index = run + 1
  set file = "pulse{$&index}.txt"
  wrdata $file shaper current inj
  let run = run + 1
end
rusage time
.endc
.end
