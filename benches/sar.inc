* ----------------------------------------------------------------------------
* benches/sar.inc   trim logic through d_cosim, clock and reset
* ----------------------------------------------------------------------------
* clock 10 MHz and reset from the bench, 50 ohm, 1 ns edges
Vclk     CLKS   0     pulse(0 {vddd} 50n 1n 1n 49n 100n)
Rclk     CLKS   CLK   50
Cclk     CLK    0     5f
* RSTN follows Vrstctl (0 or 1, its release time set by the deck's control section)
Vrstctl  rstctl 0     pwl(0 0 1 0)
Brstn    RSTNS  0     v = v(VDDD) * v(rstctl)
Rrstn    RSTNS  RSTN  50
Crstn    RSTN   0     5f

* logic: COMP, RSTN, CLK in; DONE, CAL, TRIM out
acomp    [COMP RSTN CLK]  [dcomp drstn dclk]  logic_in
asar     [dcomp drstn dclk]  [ddone dcal dt5 dt4 dt3 dt2 dt1 dt0]  sar
aout     [ddone dcal dt5 dt4 dt3 dt2 dt1 dt0]  [DONE CALS T5S T4S T3S T2S T1S T0S]  logic_out

* output drive of the logic's cells, estimate
Rcal     CALS   CAL   1k
Rt5      T5S    T5    1k
Rt4      T4S    T4    1k
Rt3      T3S    T3    1k
Rt2      T2S    T2    1k
Rt1      T1S    T1    1k
Rt0      T0S    T0    1k
Cdone    DONE   0     5f

* one switching level: an unknown state between two levels reads as an extra clock edge
.model logic_in  adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p
.include ../build/rtl/sar_cosim.inc
