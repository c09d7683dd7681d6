Medrik overload bench: large charges, each followed by 30 fC, 10 fC threshold
* ----------------------------------------------------------------------------
* benches/overload.sp   COMP pulses after charges of 10 to 320 full scales
* ----------------------------------------------------------------------------
.include tube.inc
.include op.inc
.include ../cells/channel.sp

* supplies
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* 10 fC threshold (110 mV at 11 mV/fC), hysteresis on
* With hysteresis the comparator has two states at DC and the operating point
* does not converge at every corner; IHYS therefore rises to 2 uA in the first
* 100 ns of the transient, with COMP low.
Vthp     THPS  0  {vdd/2+0.055}
Vthn     THNS  0  {vdd/2-0.055}
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k
Iihys    VDDA  IHYS pwl(0 0 100n 2u)

* trim at the reset code 100000, not calibrating
Vt5      T5    0  {vddd}
Vt4      T4    0  0
Vt3      T3    0  0
Vt2      T2    0  0
Vt1      T1    0  0
Vt0      T0    0  0
Vcal     CAL   0  0

* injections through the 50 fF, 50 ohm source, 2 ns edges: a lone 30 fC,
* then each large charge with a 30 fC one microsecond later (schedule below)
Vinj     INJ   0  pwl(0 0 1 0)

* KLU solves the extracted cells' matrices about a quarter faster than Sparse
* with the same figures; a deck with .noise keeps Sparse, which KLU breaks.
.options method=gear reltol=1e-4 itl1=400 klu
* comparator decided low, as the positive threshold holds it
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0
.save v(xdut.d3p) v(xdut.d3n) v(comp) v(vddd) i(vqsense) v(inj)
* every net of the preamp on the signal side, for its devices' largest voltages
.save v(in) v(xdut.pa) v(xdut.ibpa) v(xdut.ibpaf) v(vdda) v(xdut.xpa.feedback) v(xdut.xpa.drain)
.save v(xdut.xpa.pgate) v(xdut.xpa.bleed_source) v(xdut.xpa.ncascode) v(xdut.xpa.boost_source)
.save v(xdut.xpa.load_source) v(xdut.xpa.load_middle) v(xdut.xpa.pcascode) v(xdut.xpa.pgate_reference)
.save v(xdut.xpa.pgate_source) v(xdut.xpa.pcascode_source) v(xdut.xpa.clamp_gate) v(xdut.xpa.limit_reference)
.save v(xdut.xpa.limit_source) v(xdut.xpa.limit_middle) v(xdut.xpa.limit_drain)

.control
* schedule: 0.6 V a 30 fC step; large charges doubling from 800 fC to 25.6 pC
let edge = 2n
let lone = 0.3u
let first = 1.5u
let spacing = 2.6u
let follow = 1u
let step30 = 0.6
let steps = vector(6)
let steps[0] = 16
let steps[1] = 32
let steps[2] = 64
let steps[3] = 128
let steps[4] = 256
let steps[5] = 512
let count = length(steps)
let stop = first + count * spacing

let pwl = vector(6 + 8 * count) * 0
let pwl[2] = lone
let pwl[4] = lone + edge
let pwl[5] = -step30
let level = -step30
let index = 0
echo lone = $&lone > overload_times.txt
echo follow = $&follow >> overload_times.txt
echo stop = $&stop >> overload_times.txt
while index < count
  let at = first + index * spacing
  let base = 6 + 8 * index
  let pwl[base] = at
  let pwl[base + 1] = level
  let level = level - steps[index]
  let pwl[base + 2] = at + edge
  let pwl[base + 3] = level
  let pwl[base + 4] = at + follow
  let pwl[base + 5] = level
  let level = level - step30
  let pwl[base + 6] = at + follow + edge
  let pwl[base + 7] = level
  let number = index + 1
  let charge = steps[index] * 50
  echo event{$&number} = $&at >> overload_times.txt
  echo charge{$&number} = $&charge >> overload_times.txt
  let index = index + 1
end
alter @vinj[pwl] = pwl

* operating point first: the transient's own then starts from a solved state
op
tran 0.5n $&stop 0 1n
let shaper = v(xdut.d3p) - v(xdut.d3n)
let comp = v(comp)
let logic = v(vddd)
let current = i(vqsense)
let inj = v(inj)
set wr_vecnames
set wr_singlescale
wrdata overload.txt shaper comp logic current inj
let in = v(in)
let out = v(xdut.pa)
let ib = v(xdut.ibpa)
let ibf = v(xdut.ibpaf)
let vdda = v(vdda)
wrdata overload_preamp.txt in out ib ibf vdda v(xdut.xpa.feedback) v(xdut.xpa.drain) v(xdut.xpa.pgate)
+ v(xdut.xpa.bleed_source) v(xdut.xpa.ncascode) v(xdut.xpa.boost_source) v(xdut.xpa.load_source)
+ v(xdut.xpa.load_middle) v(xdut.xpa.pcascode) v(xdut.xpa.pgate_reference) v(xdut.xpa.pgate_source)
+ v(xdut.xpa.pcascode_source) v(xdut.xpa.clamp_gate) v(xdut.xpa.limit_reference) v(xdut.xpa.limit_source)
+ v(xdut.xpa.limit_middle) v(xdut.xpa.limit_drain)
rusage time
.endc
.end
