Medrik calibration bench: offset before trim, trim search, residual
* ----------------------------------------------------------------------------
* benches/calib.sp   threshold trips around the trim search
* ----------------------------------------------------------------------------
.include tube.inc
.include ../cells/channel.sp
.include sar.inc

* supplies ramp from zero in 1 us; RSTN is held low from the start
Vdda     VDDA  0  pwl(0 0 1u {vdd})
Vddd     VDDD  0  pwl(0 0 1u {vddd})

* threshold: VDDA/2 +- half the ramp on each side, through 1 kohm
Vthmid   thmid 0  pwl(0 0 1u {vdd/2})
Vthp     THPS  thmid  pwl(0 0 1 0)
Vthn     THNS  thmid  pwl(0 0 1 0)
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k

* hysteresis off
Iihys    VDDD  IHYS 0

* 30 fC injection after the residual trip
Vinj     INJ   0  pwl(0 0 1 0)

* reltol 5e-4: two thirds of this deck's time goes into the power-up, where the
* chain swings and the comparator chatters. Against 1e-4 the trips moved by at
* most 0.034 fC before the search and 0.002 fC after it, with the same kept
* code (two mismatch seeds at ff_cold, decks run by hand), for a third less
* time. At 1e-3 (nearly half) those two seeds stopped on a time step too
* small during the power-up (CI run).
.options method=gear reltol=5e-4 itl1=400
.save v(thp) v(thn) v(comp) v(rstn) v(done) v(xdut.d3p) v(xdut.d3n) i(vqsense) v(inj)

.control
* schedule
* The trip in reset is taken while RSTN is held for its 10 us after the
* supplies are valid (end of the ramp at 1 us); release at exactly 11 us.
let ramp_pre  = 0.3
let ramp_post = 0.025
let tpre      = 5.5u
let tpreup    = 7.5u
let tpredn    = 9.5u
let tprezero  = 9.6u
let trel      = 11.0u
let trel1     = 11.001u
let tpost     = 13.6u
let tpostup   = 14.4u
let tpostdn   = 15.2u
let tpostzero = 15.3u
let tpulse    = 15.4u
let tpulse1   = 15.402u
let tend      = 15.75u
let lo_pre    = -ramp_pre/4
let hi_pre    = ramp_pre/4
let lo_post   = -ramp_post/4
let hi_post   = ramp_post/4
alter @vthp[pwl] = [ 0 0 $&tpre $&lo_pre $&tpreup $&hi_pre $&tpredn $&lo_pre $&tprezero 0 $&tpost $&lo_post $&tpostup $&hi_post $&tpostdn $&lo_post $&tpostzero 0 ]
alter @vthn[pwl] = [ 0 0 $&tpre $&hi_pre $&tpreup $&lo_pre $&tpredn $&hi_pre $&tprezero 0 $&tpost $&hi_post $&tpostup $&lo_post $&tpostdn $&hi_post $&tpostzero 0 ]
alter @vrstctl[pwl] = [ 0 0 $&trel 0 $&trel1 1 ]
alter @vinj[pwl] = [ 0 0 $&tpulse 0 $&tpulse1 -0.6 ]

* largest step that still resolves the clock's edges and the pulse's peak
let tmax = 10n
tran 0.2n $&tend 0 $&tmax uic

let threshold = v(thp) - v(thn)
let comp = v(comp)
let rstn = v(rstn)
let done = v(done)
let shaper = v(xdut.d3p) - v(xdut.d3n)
let current = i(vqsense)
let inj = v(inj)
set wr_vecnames
set wr_singlescale
wrdata calib.txt threshold comp rstn done shaper current inj
echo pre_up = $&tpre > calib_times.txt
echo pre_down = $&tpreup >> calib_times.txt
echo pre_end = $&tpredn >> calib_times.txt
echo release = $&trel >> calib_times.txt
echo post_up = $&tpost >> calib_times.txt
echo post_down = $&tpostup >> calib_times.txt
echo post_end = $&tpostdn >> calib_times.txt
echo pulse = $&tpulse >> calib_times.txt
echo end = $&tend >> calib_times.txt
rusage time
.endc
.end
