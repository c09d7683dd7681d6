* ----------------------------------------------------------------------------
* benches/tube.inc   tube network, injection, bias and loads
* ----------------------------------------------------------------------------

* tube at the readout end: 10 pF, 380 ohm termination, 470 pF coupling
Ctube      T     0     10p
Rterm      T     0     380
Ccouple    T     IN    470p

* dummy input: same coupling into 10 pF; 10 Mohm across the coupling capacitor
* gives TB its DC path without storing charge at power-up (to ground, it held
* PD 30 mV off for 5 ms)
Cdummy     TB    0     10p
Rdummy     TB    INB   10meg
Ccoupleb   TB    INB   470p

* charge injection: 50 ohm source into a 50 fF MIM capacitor on T
Rinj       INJ   INJS  50
Vqsense    INJS  INJC  0
xcinj      INJC  T     cap_cmim w=5.73u l=5.73u

* bias current into the channel
Ibias      VDDA  IBIAS 20u

* level-shifter latches at the reset code 100000 and the DAC's steering nodes
* near DA4's outputs; calon = 1 where a deck holds CAL high
* The operating point otherwise falls back on a transient start, which failed
* at ff_cold and for some mismatch samples.
.param calon = 0
.nodeset v(xdut.t5a)={vdd} v(xdut.t5b)=0 v(xdut.t4a)=0 v(xdut.t4b)={vdd} v(xdut.t3a)=0 v(xdut.t3b)={vdd}
.nodeset v(xdut.t2a)=0 v(xdut.t2b)={vdd} v(xdut.t1a)=0 v(xdut.t1b)={vdd} v(xdut.t0a)=0 v(xdut.t0b)={vdd}
.nodeset v(xdut.cala)={calon*vdd} v(xdut.calb)={(1-calon)*vdd}
.nodeset v(xdut.xdac.g5)={vdd/2} v(xdut.xdac.g4)={vdd/2} v(xdut.xdac.g3)={vdd/2} v(xdut.xdac.g2)={vdd/2}
.nodeset v(xdut.xdac.g1)={vdd/2} v(xdut.xdac.g0)={vdd/2} v(xdut.xdac.gf)={vdd/2} v(xdut.xdac.gc)={0.68*vdd}

* logic input on COMP
Ccompload  COMP  0     5f

* the channel
xdut VDDA VDDD 0 IN INB IBIAS THP THN IHYS COMP T5 T4 T3 T2 T1 T0 CAL channel
