Medrik noise bench: ENC from .noise, decision noise with CAL
* ----------------------------------------------------------------------------
* benches/noise.sp   shaper noise, 30 fC pulse, DA4 noise in calibration
* ----------------------------------------------------------------------------
.include tube.inc
.include op.inc
.include ../cells/channel.sp

* supplies
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* threshold at 10 fC with an AC drive for DA4's gain, hysteresis off, mid code
Vthp     THPS  0  dc {vdd/2+0.055} ac 0.5
Vthn     THNS  0  dc {vdd/2-0.055} ac 0.5 180
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k
Iihys    VDDA  IHYS 0
Vt5      T5    0  {vddd}
Vt4      T4    0  0
Vt3      T3    0  0
Vt2      T2    0  0
Vt1      T1    0  0
Vt0      T0    0  0
* CAL follows VDDD with a gain of calon (a linear source: a behavioural one
* spoiled the operating point at ff_cold)
Ecal     CAL   0  VDDD  0  {calon}
Vinj     INJ   0  pwl(0 0 1 0)

.options method=gear reltol=1e-4 itl1=400
* comparator decided low, as the positive threshold holds it
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0

.control
* shaper noise, not calibrating (estimate from .noise)
* The last argument adds each device's output spectrum to the first plot,
* noise1, which is written whole for medrik.post to integrate.
noise v(xdut.d3p, xdut.d3n) vthp dec 10 1k 10g 1
let onoise_shaper = onoise_total
echo onoise_shaper = $&onoise_shaper > noise_values.txt
setplot noise1
set filetype=ascii
write noise_shaper.raw

* DA4 gain from the threshold input
ac lin 1 1meg 1meg
let gain_da4 = mag(v(xdut.d4p) - v(xdut.d4n))
echo gain_da4 = $&gain_da4 >> noise_values.txt

* 30 fC pulse for the sensitivity
alter @vinj[pwl] = [ 0 0 100n 0 102n -0.6 ]
tran 0.1n 500n 0 0.5n
let shaper = v(xdut.d3p) - v(xdut.d3n)
let current = i(vqsense)
let inj = v(inj)
set wr_vecnames
set wr_singlescale
wrdata noise_pulse.txt shaper current inj

* DA4 output noise while calibrating
alterparam calon = 1
reset
noise v(xdut.d4p, xdut.d4n) vthp dec 10 1k 10g
let onoise_cal = onoise_total
echo onoise_cal = $&onoise_cal >> noise_values.txt
rusage time
.endc
.end
