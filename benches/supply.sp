Medrik supply bench: idle current after calibration
* ----------------------------------------------------------------------------
* benches/supply.sp   VDDA plus VDDD current, quiet input
* ----------------------------------------------------------------------------
.include tube.inc
.include op.inc
.include ../cells/channel.sp
.include sar.inc

* supplies at their value: the run starts from the operating point with RSTN
* low, the state that power-up reaches (startup bench)
Vdda     VDDA  0  {vdd}
Vddd     VDDD  0  {vddd}

* 10 fC threshold, the channel's normal setting, hysteresis off, no injection
* With the threshold at zero the trimmed comparator sits at its trip point and
* the run spends its steps on its chatter.
Vthp     THPS  0  {vdd/2+0.055}
Vthn     THNS  0  {vdd/2-0.055}
Rthp     THPS  THP  1k
Rthn     THNS  THN  1k
Iihys    VDDA  IHYS 0
Vinj     INJ   0  0

* KLU solves the extracted cells' matrices about a quarter faster than Sparse
* with the same figures; a deck with .noise keeps Sparse, which KLU breaks.
.options method=gear reltol=1e-4 itl1=400 klu
* comparator decided low, as the positive threshold holds it
.nodeset v(xdut.xdisc.o3)={vdd} v(xdut.xdisc.o4)=0 v(xdut.xdisc.o5)={vddd} v(comp)=0
.save i(vdda) i(vddd) v(done) v(rstn)

.control
* release, calibration of 23 cycles, then 1 us of quiet input
let trel   = 0.3u
let trel1  = 0.301u
let tquiet = 3.0u
let tend   = 4.1u
alter @vrstctl[pwl] = [ 0 0 $&trel 0 $&trel1 1 ]
tran 0.2n $&tend 0 5n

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
