da3 bench: shaper response and calibration short
* ----------------------------------------------------------------------------
* benches/blocks/da3_tb.sp   DA3 shaping, CAL short, DC levels
* ----------------------------------------------------------------------------
.include ../../cells/core.sp

.param calibrate = 0
.param step      = 0.48
.param start     = 20n
.param offset    = 0

vdda     VDDA   0      {vdd}
ib3      VDDA   ib3    10u
rtop     VDDA   VCM    100k
rbottom  VCM    0      100k
vcal     cal    0      {calibrate*vdd}

* DA2 outputs as a Thevenin source: 11 kohm loads, 100 ns decay, 3 ns rise
bsigp    srcp   0  V = vdd/2 + 0.5*offset + 0.5*step*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/100n) : 0)
bsign    srcn   0  V = vdd/2 - 0.5*offset - 0.5*step*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/100n) : 0)
vacp     srcp   srcacp  dc 0  ac  0.5
vacn     srcn   srcacn  dc 0  ac -0.5
rsrcp    srcacp inp    11k
rsrcn    srcacn inn    11k
cw3p     inp    0      15f
cw3n     inn    0      15f

xda3     inp  inn  cal  o3p  o3n  ib3  VCM  VDDA  0  da3

* DA4 input estimate: two gate loads and wire each side
cload3p  o3p  0    140f
cload3n  o3n  0    140f

.option method=gear reltol=1e-4
.save v(VCM) v(inp) v(inn) v(o3p) v(o3n) i(vdda)

.control
op
let cm3 = 1e3*((v(o3p)+v(o3n))/2 - v(VCM))
let current = -1e3*i(vdda)
echo "DC: outputs $&v(o3p) $&v(o3n) V, CM error $&cm3 mV, supply $&current mA (bench divider included)"

ac dec 50 1k 1g
let g3 = abs(v(o3p)-v(o3n))
meas ac gpeak max g3
meas ac flow  when g3=0.7071*gpeak rise=1
meas ac fhigh when g3=0.7071*gpeak fall=1
echo "open: peak gain $&gpeak, band $&flow to $&fhigh Hz"
set open = $&gpeak

tran 0.1n 400n
let out = v(o3p) - v(o3n)
meas tran base find out at=19n
let sig = out - base
meas tran top max sig from=20n to=100n
let slew = deriv(sig)
meas tran ttop when slew=0 fall=1 from=22n to=100n
meas tran bottom min sig from=20n to=400n
let tpk = 1e9*(ttop - 21.5n)
let under = -1*bottom/top
echo "step 480 mV: peak $&top V at $&tpk ns, undershoot ratio $&under"

* calibration: the short across the inputs blocks the signal ahead of DA3
alterparam calibrate = 1
reset
ac dec 50 1k 1g
let g3cal = abs(v(o3p)-v(o3n))
meas ac gcal max g3cal
let rejection = 20*log10(gcal/$open)
echo "CAL high: peak gain $&gcal, $&rejection dB against open"

* output offset moved by the CAL short, 60 mV of DA2 offset at the inputs
* DA3 has no DC gain, so only the tails' output conductance turns the input
* difference into an output offset; the short takes that offset away.
alterparam offset = 0.06
alterparam calibrate = 0
reset
op
let open_offset = 1e3*(v(o3p) - v(o3n))
set open_offset = $&open_offset
alterparam calibrate = 1
reset
op
let cal_offset = 1e3*(v(o3p) - v(o3n))
let cal_shift = cal_offset - $open_offset
echo "CAL shift: output offset $open_offset mV open, $&cal_offset mV with CAL, shift $&cal_shift mV"
.endc
.end
