Medrik calibration bench: offset before trim, trim search, residual
* ----------------------------------------------------------------------------
* benches/calib.sp   threshold trips around the trim search
* ----------------------------------------------------------------------------
.include tube.inc
.include ../cells/channel.sp
.include sar.inc

* supplies
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* threshold: VDDA/2 +- half the ramp on each side, through 1 kohm
Vthmid   thmid 0  {vdd/2}
Vthp     THPS  thmid  pwl(0 0 1 0)
Vthn     THNS  thmid  pwl(0 0 1 0)
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k

* hysteresis off
Iihys    VDDD  IHYS 0

* 30 fC injection after the residual trip
Vinj     INJ   0  pwl(0 0 1 0)

.options method=gear reltol=1e-4
.save v(thp) v(thn) v(comp) v(rstn) v(done) v(xdut.d3p) v(xdut.d3n) i(vqsense) v(inj)

.control
* schedule: trip in reset, release, trip after DONE, 30 fC pulse
let ramp_pre  = 0.12
let ramp_post = 0.025
let tpre      = 0.3u
let tpreup    = 1.8u
let tpredn    = 3.3u
let tprezero  = 3.4u
let trel      = 3.5u
let trel1     = 3.501u
let tpost     = 6.2u
let tpostup   = 7.2u
let tpostdn   = 8.2u
let tpostzero = 8.3u
let tpulse    = 8.5u
let tpulse1   = 8.502u
let tend      = 8.9u
let lo_pre    = -ramp_pre/4
let hi_pre    = ramp_pre/4
let lo_post   = -ramp_post/4
let hi_post   = ramp_post/4
alter @vthp[pwl] = [ 0 0 $&tpre $&lo_pre $&tpreup $&hi_pre $&tpredn $&lo_pre $&tprezero 0 $&tpost $&lo_post $&tpostup $&hi_post $&tpostdn $&lo_post $&tpostzero 0 ]
alter @vthn[pwl] = [ 0 0 $&tpre $&hi_pre $&tpreup $&lo_pre $&tpredn $&hi_pre $&tprezero 0 $&tpost $&hi_post $&tpostup $&lo_post $&tpostdn $&hi_post $&tpostzero 0 ]
alter @vrstctl[pwl] = [ 0 0 $&trel 0 $&trel1 1 ]
alter @vinj[pwl] = [ 0 0 $&tpulse 0 $&tpulse1 -0.6 ]
tran 0.2n $&tend 0 2n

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
echo post_up = $&tpost >> calib_times.txt
echo post_down = $&tpostup >> calib_times.txt
echo post_end = $&tpostdn >> calib_times.txt
echo pulse = $&tpulse >> calib_times.txt
echo end = $&tend >> calib_times.txt
.endc
.end
