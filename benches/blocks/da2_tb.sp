da2 bench: pole-zero stage gain, lead network and output swing
* ----------------------------------------------------------------------------
* benches/blocks/da2_tb.sp   DA2 gain, zero, pole and swing
* ----------------------------------------------------------------------------
.include ../../cells/core.sp

.param charge = 80
.param sens   = {0.87*2.63e-3}
.param start  = 20n

vdda     VDDA   0      {vdd}
ib2      VDDA   ib2    10u
ib3      VDDA   ib3    10u
rtop     VDDA   VCM    100k
rbottom  VCM    0      100k

* preamp outputs: step with 3 ns rise and 190 ns decay, split +-half
bsigp    srcp   0  V = 1.4 + 0.5*charge*sens*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/190n) : 0)
bsign    srcn   0  V = 1.4 - 0.5*charge*sens*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/190n) : 0)
vacp     srcp   srcacp  dc 0  ac  0.5
vacn     srcn   srcacn  dc 0  ac -0.5
rsrcp    srcacp pa     100
rsrcn    srcacn pd     100

* DA2 inside the core, loaded by the RC section and DA3
xcore    pa   pd   cal  o3p  o3n  ib2  ib3  VCM  VDDA  0  core
vcal     cal  0    0
cload3p  o3p  0    140f
cload3n  o3n  0    140f

.option method=gear reltol=1e-4
.save v(VCM) v(pa) v(pd) v(xcore.d2p) v(xcore.d2n) i(vdda)

.control
op
let cm2 = 1e3*((v(xcore.d2p)+v(xcore.d2n))/2 - v(VCM))
echo "DC: inputs $&v(pa) V, outputs $&v(xcore.d2p) $&v(xcore.d2n) V, CM error $&cm2 mV"

* lead network: zero and pole from the plateau gains and the geometric-mean crossing
ac dec 50 1k 1g
let g2 = abs(v(xcore.d2p)-v(xcore.d2n))
meas ac glow  find g2 at=1k
meas ac ghigh max g2 from=1meg to=200meg
let ratio = ghigh/glow
let middle = sqrt(glow*ghigh)
meas ac fmid when g2=middle rise=1
let tauz = 1e9*sqrt(ratio)/(2*pi*fmid)
let taup = 1e9/(sqrt(ratio)*2*pi*fmid)
meas ac fout when g2=0.7071*ghigh fall=1 from=2meg
echo "gain_low $&glow  gain_high $&ghigh  zero_ns $&tauz  pole_ns $&taup  output_pole_hz $&fout"

* swing at 80 fC: each output stays within 440 mV of its rest level
tran 0.1n 500n
let out = v(xcore.d2p) - v(xcore.d2n)
let cm  = (v(xcore.d2p) + v(xcore.d2n))/2 - v(VCM)
meas tran base find out at=19n
meas tran swing max out from=20n to=100n
meas tran cmmax max cm from=20n to=500n
meas tran cmmin min cm from=20n to=500n
let swingmv = 1e3*(swing-base)
echo "80 fC: differential peak $&swingmv mV, CM $&cmmin to $&cmmax V"
.endc
.end
