Medrik channel bench: power-up, calibration, 30 fC fires, 3 fC does not
* ----------------------------------------------------------------------------
* benches/channel.sp   whole channel with its trim logic
* ----------------------------------------------------------------------------
.include tube.inc
.include ../cells/channel.sp
.include sar.inc

* supplies ramp from zero in 1 us
Vdda     VDDA  0  pwl(0 0 1u {vdd})
Vddd     VDDD  0  pwl(0 0 1u {vddd})

* 10 fC threshold (110 mV) held on the pins through calibration
Vthp     THPS  0  pwl(0 0 1u {vdd/2+0.055})
Vthn     THNS  0  pwl(0 0 1u {vdd/2-0.055})
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k

* hysteresis on
Iihys    VDDA  IHYS 2u

* 30 fC, then 3 fC
Vinj     INJ   0  pwl(0 0 1 0)

* KLU solves the extracted cells' matrices about a quarter faster than Sparse
* with the same figures; a deck with .noise keeps Sparse, which KLU breaks.
.options method=gear reltol=1e-4 itl1=400 klu
.save v(comp) v(done) v(rstn) v(inj)

.control
* RSTN is released exactly 10 us after the supplies are valid (end of the ramp)
let trel   = 11.0u
let trel1  = 11.001u
let tbig   = 13.8u
let tbig1  = 13.802u
let tsmall = 14.6u
let tsmall1 = 14.602u
let tend   = 15.3u
alter @vrstctl[pwl] = [ 0 0 $&trel 0 $&trel1 1 ]
alter @vinj[pwl] = [ 0 0 $&tbig 0 $&tbig1 -0.6 $&tsmall -0.6 $&tsmall1 -0.66 ]
tran 0.2n $&tend 0 5n uic

let comp = v(comp)
let done = v(done)
let rstn = v(rstn)
let inj = v(inj)
set wr_vecnames
set wr_singlescale
wrdata channel.txt comp done rstn inj
echo release = $&trel > channel_times.txt
echo big = $&tbig >> channel_times.txt
echo small = $&tsmall >> channel_times.txt
echo end = $&tend >> channel_times.txt
rusage time
.endc
.end
