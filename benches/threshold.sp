Medrik threshold bench: pulses 5% either side of thresholds of 0.1, 0.2 and 0.45 V
* ----------------------------------------------------------------------------
* benches/threshold.sp   threshold accuracy and linearity through DA4
* ----------------------------------------------------------------------------
.include tube.inc
.include op.inc
.include ../cells/channel.sp

* supplies
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* threshold: VDDA/2 +- half of it on each side, through 1 kohm
Vthmid   thmid 0  {vdd/2}
Vthp     THPS  thmid  pwl(0 0.05 1 0.05)
Vthn     THNS  thmid  pwl(0 -0.05 1 -0.05)
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k

* hysteresis off
* At 2 uA the comparator's rising trip sits half its hysteresis, 0.23-0.26 fC,
* above the threshold (trim bench, tt and ss_cold): half of the 5% step at
* 10 fC. Off, the bench judges the threshold path alone.
Iihys    VDDD  IHYS 0

* trim at mid code, not calibrating
Vt5      T5    0  {vddd}
Vt4      T4    0  0
Vt3      T3    0  0
Vt2      T2    0  0
Vt1      T1    0  0
Vt0      T0    0  0
Vcal     CAL   0  0

* injection steps, negative, 2 ns edges; set per run
Vinj     INJ   0  pwl(0 0 1 0)

* KLU solves the extracted cells' matrices about a quarter faster than Sparse
* with the same figures; a deck with .noise keeps Sparse, which KLU breaks.
.options method=gear reltol=1e-4 itl1=400 klu
* comparator decided low, as the positive threshold holds it
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0
.save v(xdut.d3p) v(xdut.d3n) v(xdut.d4p) v(xdut.d4n) v(thp) v(thn) v(comp) v(vddd) i(vqsense) v(inj)

.control
set wr_vecnames
set wr_singlescale

* ---- sensitivity: 10 and 40 fC at the first threshold
let step1 = 0.2
let step2 = 0.8
let level2 = -step1 - step2
alter @vinj[pwl] = [ 0 0 100n 0 102n -0.2 700n -0.2 702n $&level2 ]
op
tran 0.1n 1.3u 0 0.5n
let shaper = v(xdut.d3p) - v(xdut.d3n)
let current = i(vqsense)
let inj = v(inj)
wrdata threshold_sens.txt shaper current inj
meas tran base1 avg shaper from=40n to=95n
meas tran top1 max shaper from=100n to=400n
meas tran base2 avg shaper from=640n to=695n
meas tran top2 max shaper from=700n to=1000n
meas tran flow1 integ current from=90n to=640n
meas tran flow2 integ current from=690n to=1290n
let peak1 = top1 - base1
let peak2 = top2 - base2
let charge1 = -flow1
let charge2 = -flow2
* least-squares slope of two points, and the injection capacitor
let sens = (peak2 - peak1) / (charge2 - charge1)
let cinj = charge2 / step2

* ---- thresholds and pulses, one transient
* setting k starts at 2.8 k us: threshold step; 10 mV more from 0.35 to
* 0.55 us for the gain; 0.95 Vth/S at 0.8 us and 1.05 Vth/S at 1.8 us
let vth = vector(3)
let vth[0] = 0.1
let vth[1] = 0.2
let vth[2] = 0.45
let period = 2.8u
let delta = 0.01
let tend = 3 * period
let pwlp = vector(36)
let pwln = vector(36)
let points = vector(36)
let level = 0
let previous = vth[0] / 2
echo sens = $&sens > threshold_plan.txt
echo cinj = $&cinj >> threshold_plan.txt
echo delta = $&delta >> threshold_plan.txt
echo end = $&tend >> threshold_plan.txt
let k = 0
while k < 3
  let t0 = k * period
  let tstep = t0 + 0.35u
  let tback = t0 + 0.55u
  let tlow = t0 + 0.8u
  let thigh = t0 + 1.8u
  let half = vth[k] / 2
  let halfd = (vth[k] + delta) / 2
  let index = 12 * k
  let times = vector(6)
  let times[0] = t0
  let times[1] = t0 + 1n
  let times[2] = tstep
  let times[3] = tstep + 1n
  let times[4] = tback
  let times[5] = tback + 1n
  let values = vector(6)
  let values[0] = previous
  let values[1] = half
  let values[2] = half
  let values[3] = halfd
  let values[4] = halfd
  let values[5] = half
  let j = 0
  while j < 6
    let pwlp[index + 2 * j] = times[j]
    let pwlp[index + 2 * j + 1] = values[j]
    let pwln[index + 2 * j] = times[j]
    let pwln[index + 2 * j + 1] = -values[j]
    let j = j + 1
  end
  let previous = half
  let dlow = 0.95 * vth[k] / sens / cinj
  let dhigh = 1.05 * vth[k] / sens / cinj
  let points[index] = tlow
  let points[index + 1] = level
  let level = level - dlow
  let points[index + 2] = tlow + 2n
  let points[index + 3] = level
  let points[index + 4] = thigh
  let points[index + 5] = level
  let level = level - dhigh
  let points[index + 6] = thigh + 2n
  let points[index + 7] = level
  let points[index + 8] = t0 + period - 1n
  let points[index + 9] = level
  let points[index + 10] = t0 + period
  let points[index + 11] = level
  let number = k + 1
  let value = vth[k]
  echo threshold$&number = $&value >> threshold_plan.txt
  echo start$&number = $&t0 >> threshold_plan.txt
  echo gain_step$&number = $&tstep >> threshold_plan.txt
  echo low$&number = $&tlow >> threshold_plan.txt
  echo high$&number = $&thigh >> threshold_plan.txt
  let k = k + 1
end
alter @vthp[pwl] = pwlp
alter @vthn[pwl] = pwln
alter @vinj[pwl] = points
tran 0.1n $&tend 0 2n
let threshold = v(thp) - v(thn)
let da4 = v(xdut.d4p) - v(xdut.d4n)
let cm4 = (v(xdut.d4p) + v(xdut.d4n)) / 2
let comp = v(comp)
let logic = v(vddd)
let shaper = v(xdut.d3p) - v(xdut.d3n)
let current = i(vqsense)
let inj = v(inj)
wrdata threshold.txt threshold da4 cm4 comp logic shaper current inj
rusage time
.endc
.end
