Medrik supply bench: idle current after start-up and calibration
* ----------------------------------------------------------------------------
* benches/supply.sp   VDDA plus VDDD current, quiet input
* ----------------------------------------------------------------------------
.include tube.inc
.include ../cells/channel.sp
.include sar.inc

* supplies ramp from zero in 1 us
Vdda     VDDA  0  pwl(0 0 1u {vdd})
Vddd     VDDD  0  pwl(0 0 1u {vddd})

* threshold at zero, hysteresis off, no injection
Vthp     THPS  0  pwl(0 0 1u {vdd/2})
Vthn     THNS  0  pwl(0 0 1u {vdd/2})
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k
Iihys    VDDA  IHYS 0
Vinj     INJ   0  0

.options method=gear reltol=1e-4 itl1=400
.save i(vdda) i(vddd) v(done) v(rstn)

.control
* RSTN is released exactly 10 us after the supplies are valid (end of the ramp)
let trel   = 11.0u
let trel1  = 11.001u
let tquiet = 13.7u
let tend   = 14.8u
alter @vrstctl[pwl] = [ 0 0 $&trel 0 $&trel1 1 ]
tran 0.2n $&tend 0 5n uic

let idda = -i(vdda)
let iddd = -i(vddd)
let done = v(done)
let rstn = v(rstn)
set wr_vecnames
set wr_singlescale
wrdata supply.txt idda iddd done rstn
echo release = $&trel > supply_times.txt
echo quiet = $&tquiet >> supply_times.txt
rusage time
.endc
.end
