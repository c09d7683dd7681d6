lvlup_tb: levels, delay and static current of the level shifter
* ----------------------------------------------------------------------------
* benches/blocks/lvlup_tb.sp   level shifter levels, delay, static current
* ----------------------------------------------------------------------------
.include ../../cells/lvlup.sp

* supplies
VDDA    vdda    0       {vdd}
VDDD    vddd    0       {vddd}

* logic source, 1 kohm and 0.2 ns edges
VA      src     0       pulse(0 {vddd} 20n 0.2n 0.2n 40n 100n)
RA      src     a       1k
Cw_a    a       0       5f

XL      a       y       yb      vdda    vddd    0       lvlup

* switch gates plus wire
CY      y       0       50f
CYB     yb      0       50f

.options method=gear reltol=1e-4
.save v(vdda) v(a) v(y) v(yb) i(VDDA) i(VDDD)

.control
let run = 0
while run < 2
  if run = 1
    alter VDDA dc = 3.6
    alter VDDD dc = 1.08
    alter VA pulse = [ 0 1.08 20n 0.2n 0.2n 40n 100n ]
  end
  tran 10p 100n
  meas tran vdda_v   find v(vdda) at=1n
  meas tran vddd_v   find v(a) at=40n
  meas tran y_low    find v(y) at=15n
  meas tran y_high   find v(y) at=55n
  meas tran yb_high  find v(yb) at=15n
  meas tran yb_low   find v(yb) at=55n
  meas tran tr_y     trig v(a) val=vddd_v/2 rise=1 targ v(y) val=vdda_v/2 rise=1
  meas tran tf_y     trig v(a) val=vddd_v/2 fall=1 targ v(y) val=vdda_v/2 fall=1
  meas tran tr_yb    trig v(a) val=vddd_v/2 rise=1 targ v(yb) val=vdda_v/2 fall=1
  meas tran tf_yb    trig v(a) val=vddd_v/2 fall=1 targ v(yb) val=vdda_v/2 rise=1
  meas tran idda_lo  avg i(VDDA) from=10n to=19n
  meas tran idda_hi  avg i(VDDA) from=50n to=59n
  meas tran iddd_lo  avg i(VDDD) from=10n to=19n
  meas tran iddd_hi  avg i(VDDD) from=50n to=59n
  meas tran idda_q   avg i(VDDA) from=90n to=99n
  meas tran iddd_q   avg i(VDDD) from=90n to=99n
  let run = run + 1
end
.endc
.end
