shaper bench: DA2 into DA3 with a preamp-like step
* ----------------------------------------------------------------------------
* benches/blocks/shaper_tb.sp   DA2 and DA3 gain, shape, linearity
* ----------------------------------------------------------------------------
.include ../../cells/core.sp

.param charge = 80
.param sens   = {0.87*2.63e-3}
.param start  = 20n

* supply with its ammeter
vdda     VDDA   0      {vdd}
vmeter   VDDA   vddm   0

* bias inputs and the VCM divider of the bias block
ib2      vddm   ib2    10u
ib3      vddm   ib3    10u
rtop     VDDA   VCM    100k
rbottom  VCM    0      100k

* preamp outputs: step of 0.87*2.63 mV/fC*Q, 3 ns rise, 190 ns decay, split +-half
bsigp    srcp   0  V = 1.4 + 0.5*charge*sens*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/190n) : 0)
bsign    srcn   0  V = 1.4 - 0.5*charge*sens*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/190n) : 0)
vacp     srcp   srcacp  dc 0  ac  0.5
vacn     srcn   srcacn  dc 0  ac -0.5
rsrcp    srcacp pa     100
rsrcn    srcacn pd     100

* chain: the core, DA2 into the RC section into DA3
xcore    pa   pd   cal  o3p  o3n  ib2  ib3  VCM  VDDA  0  core
vcal     cal  0    0

* DA4 input estimate: two gate loads and wire each side
cload3p  o3p  0    140f
cload3n  o3n  0    140f

.option method=gear reltol=1e-4
.save v(VCM) v(pa) v(pd) v(xcore.d2p) v(xcore.d2n) v(o3p) v(o3n) i(vmeter) i(vdda)

.control
set wr_singlescale
op
let cm2   = (v(xcore.d2p)+v(xcore.d2n))/2 - v(VCM)
let cm3   = (v(o3p)+v(o3n))/2 - v(VCM)
let idd   = -i(vdda)*1e3
echo "DC: pa $&v(pa)  o2 $&v(xcore.d2p) $&v(xcore.d2n)  o3 $&v(o3p) $&v(o3n)  vcm $&v(VCM)"
echo "DC: cm2-vcm $&cm2  cm3-vcm $&cm3  supply $&idd mA (bench divider included)"

ac dec 20 1k 1g
let g2 = abs(v(xcore.d2p)-v(xcore.d2n))
let g3 = abs(v(o3p)-v(o3n))/abs(v(xcore.d2p)-v(xcore.d2n))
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
