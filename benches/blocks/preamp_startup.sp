preamp block bench: power-up with the input clamp
* ----------------------------------------------------------------------------
* benches/blocks/preamp_startup.sp   supply ramp, IN settling through the clamp
* ----------------------------------------------------------------------------
.include ../../cells/preamp.sp
.option method=gear reltol=1e-4

* supply 0 to VDDA in 1 us; IB ramps with it as the bias block's mirror would
* The DC values give the operating point that the transient must reach.
Vsupply  supply  0  DC {vdd}  PWL(0 0  1u {vdd})
Ibias_active  supply  bias_active  DC 10u  PWL(0 0  1u 10u)
Ibias_dummy   supply  bias_dummy   DC 10u  PWL(0 0  1u 10u)
Ifollow_active  supply  follow_active  DC 10u  PWL(0 0  1u 10u)
Ifollow_dummy   supply  follow_dummy   DC 10u  PWL(0 0  1u 10u)

* tube and dummy networks start discharged
Ctube    T  0  10p
Rtube    T  0  380
Ccouple  T  IN  470p
Cdummy_couple  INB  dummy_tube  470p
Cdummy_tube    dummy_tube  0  10p
Rdummy_tube    dummy_tube  0  10Meg

Xactive  IN   PA  bias_active  follow_active  supply  0  preamp
Xdummy   INB  PD  bias_dummy   follow_dummy   supply  0  preamp
Cload_active  PA  0  0.12p
Cload_dummy   PD  0  0.12p

.save v(IN) v(INB) v(PA) v(PD) i(Vsupply)

.control
* reference levels from the operating point at full supply
op
let in_final = v(IN)
let pa_final = v(PA)
echo "operating point: IN = $&in_final  OUT = $&pa_final"
tran 1n 20u 0 2n
let in_error = abs(v(IN) - op1.in_final)
let pa_error = abs(v(PA) - op1.pa_final)
let pd_error = abs(v(PD) - op1.pa_final)
* settled: IN within 5 mV and OUT within 20 mV of the operating point
meas tran t_in when in_error=5m fall=last
meas tran t_pa when pa_error=20m fall=last
meas tran t_pd when pd_error=20m fall=last
meas tran in_at_1us find v(IN) at=1u
meas tran in_at_2us find v(IN) at=2u
meas tran in_peak max v(IN) from=0 to=20u
let t_in_us = t_in * 1e6
let t_pa_us = t_pa * 1e6
let t_pd_us = t_pd * 1e6
echo "SETTLE IN $&t_in_us us, OUT $&t_pa_us us, dummy OUT $&t_pd_us us; IN at 1 us $&in_at_1us V, at 2 us $&in_at_2us V, peak $&in_peak V"
wrdata preamp_startup.txt v(IN) v(PA) v(INB) v(PD)
.endc
.end
