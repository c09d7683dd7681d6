Medrik trim bench: DAC step and range, CAL shift, hysteresis
* ----------------------------------------------------------------------------
* benches/trim.sp   channel with the trim word, CAL and IHYS from sources
* ----------------------------------------------------------------------------
* medrik/trim.py sets every pwl source below.
.include tube.inc
.include op.inc
.include ../cells/channel.sp

* supplies
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* threshold: VDDA/2 +- half the differential value on each side, through 1 kohm
Vthmid   thmid 0  {vdd/2}
Vthp     THPS  thmid  pwl(0 0 1 0)
Vthn     THNS  thmid  pwl(0 0 1 0)
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k

* trim word and CAL at VDDD through 1 kohm, as from the logic
Vt5      T5S   0  pwl(0 0 1 0)
Vt4      T4S   0  pwl(0 0 1 0)
Vt3      T3S   0  pwl(0 0 1 0)
Vt2      T2S   0  pwl(0 0 1 0)
Vt1      T1S   0  pwl(0 0 1 0)
Vt0      T0S   0  pwl(0 0 1 0)
Vcals    CALS  0  pwl(0 0 1 0)
Rt5      T5S   T5   1k
Rt4      T4S   T4   1k
Rt3      T3S   T3   1k
Rt2      T2S   T2   1k
Rt1      T1S   T1   1k
Rt0      T0S   T0   1k
Rcal     CALS  CAL  1k

* hysteresis current into the IHYS pin
Iihys    VDDA  IHYS pwl(0 0 1 0)

* DC input current standing in for the preamps' and DA2's mismatch
* It moves PA through Rf and so sets a DC difference at DA3's inputs, which the
* CAL short removes.
Ileak    IN    0  pwl(0 0 1 0)

* 30 fC for the sensitivity
Vinj     INJ   0  pwl(0 0 1 0)

* Gear, with the step held to 2 ns by medrik/trim.py: longer steps and the
* trapezoidal rule stop on a time step too small where the comparator snaps
* at a slow ramp's trip with hysteresis (doc/failures.md).
* Sparse, not KLU: with KLU this deck stopped on a time step too small at
* ff_cold where Sparse runs through (doc/failures.md).
.options method=gear reltol=1e-4 itl1=400
* comparator decided low, as the positive threshold holds it
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0
.end
