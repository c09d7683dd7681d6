disc_tb: trip point, hysteresis and delay of the comparator
* ----------------------------------------------------------------------------
* benches/blocks/disc_tb.sp   comparator trip, hysteresis, delay
* ----------------------------------------------------------------------------
.include ../../cells/disc.sp

* supplies
VDDA    vdda    0       {vdd}
VDDD    vddd    0       {vddd}

* differential drive around VDDA/2 through DA4's output resistance
VCMS    cms     0       {vdd/2}
VD      vd      0       pwl(0 -60m 10u 60m 20u -60m)
EP      sp      cms     vd      0       0.5
EN      sn      cms     vd      0       -0.5
RP      sp      inp     5.3k
RN      sn      inn     5.3k
CP      inp     0       60f
CN      inn     0       60f

* hysteresis current and calibration state
IHYS    vdda    ihys    0
VCALB   calb    0       {vdd}

XC      inp     inn     ihys    calb    comp    vdda    vddd    0       disc

* one logic input plus wire
CCOMP   comp    0       5f

.options method=gear reltol=1e-4
.save v(vd) v(comp) v(vddd) v(inp) v(inn) i(VDDA) i(VDDD)

.control
let trial = 0
while trial < 4
  if trial = 1
    alter IHYS dc = 2u
  end
  if trial = 2
    alter IHYS dc = 5u
  end
  if trial = 3
    alter VCALB dc = 0
  end
  tran 2n 20u
  meas tran vddd_v  find v(vddd) at=1u
  let half = vddd_v / 2
  meas tran trip_up   find v(vd) when v(comp)=half rise=1
  meas tran trip_down find v(vd) when v(comp)=half fall=1
  let trip = (trip_up + trip_down) / 2
  let hysteresis = trip_up - trip_down
  print trip hysteresis
  meas tran idda avg i(VDDA) from=1u to=4u
  meas tran iddd avg i(VDDD) from=1u to=4u
  let trial = trial + 1
end

* delay at 7 mV overdrive, hysteresis off, from -50 mV
set tripv = "$&trip"
set halfv = "$&half"
alter IHYS dc = 0
alter VCALB dc = 0
let step_hi = trip + 7m
let step_lo = trip - 50m
alter @VD[pwl] = [ 0 $&step_lo 100n $&step_lo 101n $&step_hi 300n $&step_hi 301n $&step_lo 500n $&step_lo ]
tran 20p 500n
meas tran delay_rise trig v(vd) val=$tripv rise=1 targ v(comp) val=$halfv rise=1
meas tran delay_fall trig v(vd) val=$tripv fall=1 targ v(comp) val=$halfv fall=1
.endc
.end
