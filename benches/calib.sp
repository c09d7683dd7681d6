Medrik calibration bench: offset before trim, trim search, residual
* ----------------------------------------------------------------------------
* benches/calib.sp   threshold trips around the trim search
* ----------------------------------------------------------------------------
.include tube.inc
.include ../cells/channel.sp
.include sar.inc

* supplies; medrik/calib.py sets their start, a ramp or the operating point
Vdda     VDDA  0  pwl(0 0 1 0)
Vddd     VDDD  0  pwl(0 0 1 0)

* threshold: VDDA/2 +- half the differential value on each side, through 1 kohm
Vthmid   thmid 0  pwl(0 0 1 0)
Vthp     THPS  thmid  pwl(0 0 1 0)
Vthn     THNS  thmid  pwl(0 0 1 0)
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k

* hysteresis off
Iihys    VDDD  IHYS 0

* 30 fC injection after the residual trip
Vinj     INJ   0  pwl(0 0 1 0)

* reltol 5e-4 rather than 1e-4 for a third less time in the power-up, where the
* chain swings and the comparator chatters; it moves no trip by more than a
* few hundredths of a fC (doc/failures.md). At 1e-3 runs stop on a time step
* too small.
* KLU solves the extracted cells' matrices about a quarter faster than Sparse
* with the same figures; a deck with .noise keeps Sparse, which KLU breaks.
.options method=gear reltol=5e-4 itl1=400 klu
.save v(thp) v(thn) v(comp) v(rstn) v(done) v(xdut.d3p) v(xdut.d3n) i(vqsense) v(inj)
.end
