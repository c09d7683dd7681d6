shaper bench: DA2 into DA3 with a preamp-like step
* ----------------------------------------------------------------------------
* benches/blocks/shaper_tb.sp   DA2 and DA3 gain, shape, linearity
* ----------------------------------------------------------------------------
.include ../../cells/core.sp

.param charge = 80
.param sens   = {0.85*2.78e-3}
.param start  = 20n

* supplies, one ammeter per block
vdda     VDDA   0      {vdd}
vmeter2  VDDA   vdda2  0
vmeter3  VDDA   vdda3  0

* bias inputs and the VCM divider of the bias block
ib2      vdda2  ib2    10u
ib3      vdda3  ib3    10u
rtop     VDDA   VCM    100k
rbottom  VCM    0      100k

* preamp outputs: step of 0.85*2.78 mV/fC*Q, 3 ns rise, 180 ns decay, split +-half
bsigp    srcp   0  V = 1.8 + 0.5*charge*sens*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/180n) : 0)
bsign    srcn   0  V = 1.8 - 0.5*charge*sens*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/180n) : 0)
vacp     srcp   srcacp  dc 0  ac  0.5
vacn     srcn   srcacn  dc 0  ac -0.5
rsrcp    srcacp pa     100
rsrcn    srcacn pd     100

* chain
xda2     pa   pd   o2p  o2n  ib2  VCM  vdda2  0  da2
xda3     o2p  o2n  cal  o3p  o3n  ib3  VCM  vdda3  0  da3
vcal     cal  0    0
cw2p     o2p  0    15f
cw2n     o2n  0    15f

* DA4 input estimate: two gate loads and wire each side
cload3p  o3p  0    140f
cload3n  o3n  0    140f

.option method=gear reltol=1e-4
.save v(VCM) v(pa) v(pd) v(o2p) v(o2n) v(o3p) v(o3n) i(vmeter2) i(vmeter3)

.control
set wr_singlescale
op
let cm2   = (v(o2p)+v(o2n))/2 - v(VCM)
let cm3   = (v(o3p)+v(o3n))/2 - v(VCM)
let idda2 = i(vmeter2)*1e3
let idda3 = i(vmeter3)*1e3
echo "DC: pa $&v(pa)  o2 $&v(o2p) $&v(o2n)  o3 $&v(o3p) $&v(o3n)  vcm $&v(VCM)"
echo "DC: cm2-vcm $&cm2  cm3-vcm $&cm3  idd2 $&idda2 mA  idd3 $&idda3 mA"

ac dec 20 1k 1g
let g2 = abs(v(o2p)-v(o2n))
let g3 = abs(v(o3p)-v(o3n))/abs(v(o2p)-v(o2n))
meas ac g2_low  find g2 at=10k
meas ac g2_high find g2 at=10meg
meas ac g3_peak max g3

set peaklist = ( )
set timelist = ( )
set lowlist  = ( )
foreach q 10 30 55 80
  alterparam charge = $q
  reset
  tran 0.1n 700n
  let out = v(o3p) - v(o3n)
  meas tran base find out at=19n
  let sig = out - base
  meas tran top max sig from=20n to=100n
  let slew = deriv(sig)
  meas tran ttop when slew=0 fall=1 from=22n to=100n
  meas tran bottom min sig from=20n to=700n
  let depth = -1*bottom
  let tpk = ttop - 21.5n
  set peaklist = ( $peaklist $&top )
  set timelist = ( $timelist $&tpk )
  set lowlist  = ( $lowlist $&depth )
end

compose charges values 10 30 55 80
compose peaks   values $peaklist
compose times   values $timelist
compose lows    values $lowlist
let sx     = mean(charges)
let sy     = mean(peaks)
let slope  = mean((charges - sx)*(peaks - sy)) / mean((charges - sx)*(charges - sx))
let cept   = sy - slope*sx
let fit    = cept + slope*charges
let dev    = abs(peaks - fit)
let nonlin = 100*vecmax(dev)/(cept + slope*80)
let perfc  = 1e3*peaks/charges
let tns    = 1e9*times
let under  = lows/peaks
let smv    = 1e3*slope
echo "charge_fc    $&charges"
echo "peak_v       $&peaks"
echo "sens_mv_fc   $&perfc"
echo "tpeak_ns     $&tns"
echo "undershoot   $&under"
echo "slope_mv_fc $&smv  nonlin_pct $&nonlin"
.endc

.end
