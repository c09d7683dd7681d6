preamp block bench: charge gain, levels, Zin, en
* ----------------------------------------------------------------------------
* benches/blocks/preamp_tb.sp   preamp charge gain, input impedance, noise
* ----------------------------------------------------------------------------
.include ../../cells/preamp.sp
.option method=gear reltol=1e-4

* supplies, one per preamp to read its current
Vactive  supply_active  0  {vdd}
Vdummy   supply_dummy   0  {vdd}
Ibias_active  supply_active  bias_active  10u
Ibias_dummy   supply_dummy   bias_dummy   10u
Ifollow_active  supply_active  follow_active  10u
Ifollow_dummy   supply_dummy   follow_dummy   10u

* tube at T, coupled to IN
* The termination is noiseless so that .noise reads the preamp alone.
Ctube     T  0  10p
Rtube     T  0  380  noisy=0
Ccouple   T  couple  470p
Vcouple   couple  IN  DC 0  AC 0
Itest     0  IN  DC 0  AC 0

* dummy input network
Cdummy_couple  INB  dummy_tube  470p
Cdummy_tube    dummy_tube  0  10p
Rdummy_tube    dummy_tube  0  10Meg  noisy=0

* charge steps of -10, -30, -55, -80 fC through 50 fF, 2 ns edges, 50 ohm
Vstep  step  0  PWL(0 0  1u 0  1.002u -0.2  4u -0.2  4.002u -0.8  7u -0.8  7.002u -1.9  10u -1.9  10.002u -3.5)
Rstep  step  step_r  50
Xinject  step_r  inject  cap_cmim  w=5.72u  l=5.72u
Vinject  inject  T  0

* preamps, OUT loaded by DA2's input and its wire
Xactive  IN   PA  bias_active  follow_active  supply_active  0  preamp
Xdummy   INB  PD  bias_dummy   follow_dummy   supply_dummy   0  preamp
Cload_active  PA  0  0.1p
Cw_active     PA  0  20f  $ wire load, estimate
Cload_dummy   PD  0  0.1p
Cw_dummy      PD  0  20f  $ wire load, estimate

.control
set wr_singlescale

* operating point
op
echo "DC  IN     = $&v(IN) V"
echo "DC  OUT    = $&v(PA) V"
echo "DC  INB    = $&v(INB) V"
echo "DC  PD     = $&v(PD) V"
let idd_active = -i(Vactive) * 1e3
echo "DC  I(VDDA) active preamp, incl. IB = $&idd_active mA"
print @n.xactive.xinput1.nsg13_hv_nmos[ids] @n.xactive.xinput1.nsg13_hv_nmos[gm]
print @n.xactive.xcascode.nsg13_hv_nmos[ids] @n.xactive.xfollower.nsg13_hv_nmos[ids]
print @n.xactive.xbleed.nsg13_hv_pmos[ids] @n.xactive.xload.nsg13_hv_pmos[ids]
print @n.xactive.xclamp.nsg13_hv_nmos[ids]
print v(xactive.drain) v(xactive.feedback) v(xactive.ncascode) v(xactive.load_middle) v(xactive.pcascode)
let gm_input = 10 * @n.xactive.xinput1.nsg13_hv_nmos[gm] * 1e3
echo "gm of the input device = $&gm_input mS"

* input impedance, preamp alone: test current less the tube's share
alter Itest ac = 1
ac dec 20 100k 1G
let zin = v(IN) / (1 + i(Vcouple))
let zin_mag = abs(zin)
meas ac zin_1meg find zin_mag at=1Meg
meas ac zin_10meg find zin_mag at=10Meg
meas ac zin_50meg find zin_mag at=50Meg
meas ac zin_max max zin_mag from=1Meg to=50Meg
echo "ZIN max over 1-50 MHz = $&zin_max ohm"
wrdata preamp_tb_zin.txt zin_mag
alter Itest ac = 0
alter Vcouple ac = 1

* series noise at the input: the 0 V source in series with IN is the input
noise v(PA) Vcouple dec 20 1Meg 50Meg 1
let band = 49e6
let en_band = inoise_total / sqrt(band) * 1e9
echo "EN  rms over 1-50 MHz = $&en_band nV/rtHz"
setplot previous
let en_1meg = inoise_spectrum[0] * 1e9
let en_10meg = inoise_spectrum[20] * 1e9
let en_50meg = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
echo "EN  spot: $&en_1meg at 1 MHz, $&en_10meg at 10 MHz, $&en_50meg at 50 MHz nV/rtHz"
* charge steps
save v(IN) v(PA) v(INB) v(PD) i(Vinject) i(Vcouple)
tran 0.2n 13u 0 0.5n
let tstep = vector(4)
let tstep[0] = 1u
let tstep[1] = 4u
let tstep[2] = 7u
let tstep[3] = 10u
let k = 0
while k < 4
  let t0 = tstep[k]
  let tb = t0 - 10n
  let ta = t0 - 5n
  let tz = t0 + 2u
  meas tran base find v(PA) at=$&tb
  meas tran top max v(PA) from=$&t0 to=$&tz
  let near = base + 0.999 * (top - base)
  meas tran tpeak when v(PA)=$&near rise=1 from=$&t0
  meas tran qinject integ i(Vinject) from=$&ta to=$&tz
  meas tran qcollect integ i(Vcouple) from=$&ta to=$&tpeak
  let amplitude = top - base
  let level = base + amplitude / exp(1)
  meas tran tfall when v(PA)=$&level fall=1 from=$&tpeak
  let gain_inject = amplitude * 1e3 / abs(qinject * 1e15)
  let gain_in = amplitude * 1e3 / abs(qcollect * 1e15)
  let fraction = qcollect / qinject
  let rise = (tpeak - t0 - 1n) * 1e9
  let decay = (tfall - tpeak) * 1e9
  let qfc = qinject * 1e15
  echo "STEP q=$&qfc fC  peak=$&amplitude V  rise=$&rise ns  decay(1/e)=$&decay ns"
  echo "     mV/fC into IN = $&gain_in   mV/fC injected = $&gain_inject   collected = $&fraction"
  let k = k + 1
end
meas tran pd_base find v(PD) at=0.99u
meas tran pd_top max v(PD) from=10u to=13u
meas tran pd_low min v(PD) from=10u to=13u
let pd_move = (pd_top - pd_low) * 1e3
echo "dummy PD movement during the 80 fC step = $&pd_move mV"
write preamp_tb_tran.raw v(PA) v(IN) v(PD)

.endc
.end
