cmfb loop: phase margin of the DA2 and DA3 common-mode loops
* ----------------------------------------------------------------------------
* benches/blocks/cmfb_loop.sp   common-mode loop gain, Tian's method
* ----------------------------------------------------------------------------
.include ../../cells/da2.sp
.include ../../cells/da3.sp

vdda     VDDA   0      {vdd}
ib2      VDDA   ib2    10u
ib3      VDDA   ib3    10u
rtop     VDDA   VCM    100k
rbottom  VCM    0      100k

vinp     srcp   0      1.8
vinn     srcn   0      1.8
rsrcp    srcp   pa     100
rsrcn    srcn   pd     100

* DA2 split at its tail gates
xpair2   pa   pd   o2p  o2n  y2   VDDA  0  da2_pair
xcmfb2   o2p  o2n  ib2  VCM  x2   VDDA  0  da2_cmfb
cw2p     o2p  0    15f
cw2n     o2n  0    15f

* DA3 split at its tail gates, DA4 input estimate as its load
xpair3   o2p  o2n  o3p  o3n  cal  y3   VDDA  0  da3_pair
xcmfb3   o3p  o3n  ib3  VCM  x3   VDDA  0  da3_cmfb
vcal     cal  0    0
cload3p  o3p  0    140f
cload3n  o3n  0    140f

* injection: series voltage and shunt current, both zero at DC
vinj2    y2   x2   dc 0  ac 0
iinj2    0    y2   dc 0  ac 0
vinj3    y3   x3   dc 0  ac 0
iinj3    0    y3   dc 0  ac 0

.control
op
echo "tail gates: DA2 $&v(y2) V, DA3 $&v(y3) V"

* Tian's method: T = a*Zl/(Zs+Zl) from a voltage run and a current run
* ac1, ac2 break DA2; ac3, ac4 break DA3
alter vinj2 acmag = 1
ac dec 40 1k 10g
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 40 1k 10g
alter iinj2 acmag = 0
alter vinj3 acmag = 1
ac dec 40 1k 10g
alter vinj3 acmag = 0
alter iinj3 acmag = 1
ac dec 40 1k 10g

foreach stage 2 3
  if $stage = 2
    let vy1 = ac1.v(y2)
    let iy1 = -1*ac1.i(vinj2)
    let vy2 = ac2.v(y2)
    let iy2 = -1*ac2.i(vinj2)
  else
    let vy1 = ac3.v(y3)
    let iy1 = -1*ac3.i(vinj3)
    let vy2 = ac4.v(y3)
    let iy2 = -1*ac4.i(vinj3)
  end
  let load   = vy1/iy1
  let source = vy2/vy1
  let a      = -1*iy2/vy1 - 1
  let loop   = a*load/(source + load)
  let gain   = mag(loop)
  let phase  = 180 + 180/pi*cph(loop)
  meas ac dc_gain find gain at=1k
  meas ac unity when gain=1 fall=1
  meas ac pm find phase at=unity
  echo "DA$stage common-mode loop: dc gain $&dc_gain, unity $&unity Hz, phase margin $&pm deg"
end
.endc
.end
