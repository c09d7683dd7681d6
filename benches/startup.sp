Medrik start-up bench: supply ramp to every operating point
* ----------------------------------------------------------------------------
* benches/startup.sp   settling of inputs, outputs, CMs, DAC, current
* ----------------------------------------------------------------------------
.include tube.inc
.include ../cells/channel.sp

* supplies ramp from zero in 1 us, bias present
Vdda     VDDA  0  pwl(0 0 1u {vdd})
Vddd     VDDD  0  pwl(0 0 1u {vddd})

* threshold at zero, hysteresis off, mid trim code, not calibrating
Vthp     THPS  0  pwl(0 0 1u {vdd/2})
Vthn     THNS  0  pwl(0 0 1u {vdd/2})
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

.options method=gear reltol=1e-4 itl1=400
.save v(xdut.ibdac) v(in) v(inb) v(xdut.pa) v(xdut.pd) v(xdut.xcore.d2p) v(xdut.xcore.d2n) v(xdut.d3p) v(xdut.d3n) v(xdut.d4p) v(xdut.d4n) i(vdda)

.control
let tramp = 0
let tend  = 12u
tran 1n $&tend 0 10n uic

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
