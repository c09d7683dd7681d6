da2 bench: pole-zero stage gain, zero, pole and cancellation
* ----------------------------------------------------------------------------
* benches/blocks/da2_tb.sp   DA2 gain and pole-zero cancellation
* ----------------------------------------------------------------------------
.include ../../cells/core.sp

.param charge = 80
.param sens   = {0.85*2.78e-3}
.param start  = 20n

vdda     VDDA   0      {vdd}
ib2      VDDA   ib2    10u
ib3      VDDA   ib3    10u
rtop     VDDA   VCM    100k
rbottom  VCM    0      100k

* preamp outputs: step with 3 ns rise and 180 ns decay, split +-half
bsigp    srcp   0  V = 1.8 + 0.5*charge*sens*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/180n) : 0)
bsign    srcn   0  V = 1.8 - 0.5*charge*sens*(time > start ? min((time-start)/3n, 1)*exp(-(time-start)/180n) : 0)
vacp     srcp   srcacp  dc 0  ac  0.5
vacn     srcn   srcacn  dc 0  ac -0.5
rsrcp    srcacp pa     100
rsrcn    srcacn pd     100

* DA2 loaded by DA3 and the wire between them
xda2     pa   pd   o2p  o2n  ib2  VCM  VDDA  0  da2
xda3     o2p  o2n  cal  o3p  o3n  ib3  VCM  VDDA  0  da3
vcal     cal  0    0
cw2p     o2p  0    15f
cw2n     o2n  0    15f
cload3p  o3p  0    140f
cload3n  o3n  0    140f

.option method=gear reltol=1e-4
.save v(VCM) v(pa) v(pd) v(o2p) v(o2n) i(vdda)

.control
op
let cm2 = 1e3*((v(o2p)+v(o2n))/2 - v(VCM))
echo "DC: inputs $&v(pa) V, outputs $&v(o2p) $&v(o2n) V, CM error $&cm2 mV"

* zero and pole from the plateau gains and the geometric-mean crossing
ac dec 50 1k 1g
let g2 = abs(v(o2p)-v(o2n))
meas ac glow  find g2 at=1k
meas ac ghigh max g2 from=1meg to=100meg
let ratio = ghigh/glow
let middle = sqrt(glow*ghigh)
meas ac fmid when g2=middle rise=1
let tauz = 1e9*sqrt(ratio)/(2*pi*fmid)
let taup = 1e9/(sqrt(ratio)*2*pi*fmid)
meas ac fout when g2=0.7071*ghigh fall=1 from=2meg
echo "gain_low $&glow  gain_high $&ghigh  zero_ns $&tauz  pole_ns $&taup  output_pole_hz $&fout"

* the preamp's 180 ns decay must leave one 100 ns exponential
tran 0.1n 500n
let out = v(o2p) - v(o2n)
let cm  = (v(o2p) + v(o2n))/2 - v(VCM)
meas tran base find out at=19n
meas tran first  find out at=70n
meas tran second find out at=270n
meas tran swing max out from=20n to=60n
meas tran cmmax max cm from=20n to=500n
meas tran cmmin min cm from=20n to=500n
let taufit = 1e9*200n/ln((first-base)/(second-base))
let swingmv = 1e3*(swing-base)
echo "80 fC: step $&swingmv mV, decay fit $&taufit ns, CM $&cmmin to $&cmmax V"
.endc
.end
