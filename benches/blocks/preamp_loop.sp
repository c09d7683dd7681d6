preamp block bench: feedback loop gain and phase margin
* ----------------------------------------------------------------------------
* benches/blocks/preamp_loop.sp   preamp loop gain by double injection
* ----------------------------------------------------------------------------
.include ../../cells/preamp.sp
.option method=gear reltol=1e-4

* The loop is broken between the follower and the feedback network by a 0 V
* source, so the DC point is that of the closed preamp. Voltage and current
* are injected there in two runs (Middlebrook's general double injection).

Vsupply  supply  0  {vdd}
Ibias_active  supply  bias_active  10u
Ibias_dummy   supply  bias_dummy   10u

* active side: tube at T, 470 pF to IN
Ctube    T  0  10p
Rtube    T  0  380
Ccouple  T  IN  470p
Xamplifier_active  IN  PA  driven_active  bias_active  supply  0  preamp_amplifier
Vbreak_active  return_active  driven_active  0
Iinject_active  0  driven_active  DC 0  AC 0
Xfeedback_active  return_active  IN  supply  0  preamp_feedback
Cw_feedback_active  return_active  0  15f  $ wire load, estimate
Cload_active  PA  0  0.1p
Cw_active     PA  0  20f  $ wire load, estimate

* dummy side: 470 pF into 10 pF, 10 Mohm to ground
Cdummy_couple  INB  dummy_tube  470p
Cdummy_tube    dummy_tube  0  10p
Rdummy_tube    dummy_tube  0  10Meg
Xamplifier_dummy  INB  PD  driven_dummy  bias_dummy  supply  0  preamp_amplifier
Vbreak_dummy  return_dummy  driven_dummy  0
Iinject_dummy  0  driven_dummy  DC 0  AC 0
Xfeedback_dummy  return_dummy  INB  supply  0  preamp_feedback
Cw_feedback_dummy  return_dummy  0  15f  $ wire load, estimate
Cload_dummy  PD  0  0.1p
Cw_dummy     PD  0  20f  $ wire load, estimate

.control
op
echo "DC  IN = $&v(IN)  OUT = $&v(PA)  INB = $&v(INB)  PD = $&v(PD)"

* voltage injection
alter Vbreak_active ac = 1
alter Vbreak_dummy ac = 1
ac dec 40 10k 10G
let tv_active = -v(driven_active) / v(return_active)
let tv_dummy  = -v(driven_dummy) / v(return_dummy)

* current injection
alter Vbreak_active ac = 0
alter Vbreak_dummy ac = 0
alter Iinject_active ac = 1
alter Iinject_dummy ac = 1
ac dec 40 10k 10G
let load_active = -i(Vbreak_active)
let load_dummy  = -i(Vbreak_dummy)
let ti_active = -(load_active - 1) / load_active
let ti_dummy  = -(load_dummy - 1) / load_dummy

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let loop_active = (ac1.tv_active * ti_active - 1) / (ac1.tv_active + ti_active + 2)
let loop_dummy  = (ac1.tv_dummy * ti_dummy - 1) / (ac1.tv_dummy + ti_dummy + 2)
let gain_active = db(loop_active)
let gain_dummy  = db(loop_dummy)
let phase_active = 180 / pi * cph(loop_active)
let phase_dummy  = 180 / pi * cph(loop_dummy)
meas ac t0_active find gain_active at=100k
meas ac t0_dummy find gain_dummy at=100k
meas ac fc_active when gain_active=0 fall=last
meas ac fc_dummy when gain_dummy=0 fall=last
meas ac ph_active find phase_active at=$&fc_active
meas ac ph_dummy find phase_dummy at=$&fc_dummy
* cph unwraps from 10 kHz, so fold the margin into -180..180
let pm_active = 180 + ph_active
let pm_dummy  = 180 + ph_dummy
let pm_active = pm_active - 360 * floor((pm_active + 180) / 360)
let pm_dummy  = pm_dummy - 360 * floor((pm_dummy + 180) / 360)
let fc_active_mhz = fc_active / 1e6
let fc_dummy_mhz  = fc_dummy / 1e6
echo "LOOP active: T(100 kHz) = $&t0_active dB, crossover $&fc_active_mhz MHz, phase margin $&pm_active deg"
echo "LOOP dummy:  T(100 kHz) = $&t0_dummy dB, crossover $&fc_dummy_mhz MHz, phase margin $&pm_dummy deg"
let pm_preamp_deg = pm_active
if pm_dummy < pm_active
  let pm_preamp_deg = pm_dummy
end
echo "pm_preamp_deg = $&pm_preamp_deg"
wrdata preamp_loop.txt gain_active phase_active gain_dummy phase_dummy
.endc
.end
