* ----------------------------------------------------------------------------
* cells/da3.sp   bipolar CR shaper, degenerated NMOS pair
* ----------------------------------------------------------------------------
.subckt da3 INP INN CAL OUTP OUTN IB VCM VDDA VSS

* input pair, moderate inversion for gm*Rs near 5
xinp     OUTN   INP    sourcep  VSS  sg13_hv_nmos  w=160u  l=0.5u  ng=16  ad=30.4p  as=33.4p  pd=166u  ps=187u
xinn     OUTP   INN    sourcen  VSS  sg13_hv_nmos  w=160u  l=0.5u  ng=16  ad=30.4p  as=33.4p  pd=166u  ps=187u

* loads, 8.25 kohm
xloadp   VDDA   OUTP   VSS  rppd  w=1u  l=31.6u  b=0
xloadn   VDDA   OUTN   VSS  rppd  w=1u  l=31.6u  b=0

* differentiator, series R3-C3 between the sources, C3 3.9 pF
* The effective time constant is C3 (R3 + 2/gm), about 20 ns; with 6 pF the
* ion tail's recovery read 3.2% of peak at tt, 2.6% with this value.
xr3p     sourcep  midp     VSS  rppd  w=2u  l=8.75u  b=0
xr3n     sourcen  midn     VSS  rppd  w=2u  l=8.75u  b=0
xc3      midp     midn     cap_cmim  w=51.0u  l=51.0u

* output pole, floating so the common-mode loop does not see it
xcload   OUTP   OUTN   cap_cmim  w=19u  l=19u

* calibration short across the inputs, open when CAL is low
xcal     INP    CAL    INN      VSS  sg13_hv_nmos  w=10u  l=0.5u  ng=2  ad=1.9p   as=3.4p   pd=10.8u  ps=21.4u

* tails, gate from the common-mode loop
* Long, so that DA3's output offset stays put when CAL shorts its inputs: the
* tails' output conductance turns DA2's DC output difference into an offset
* that only exists outside calibration (60 mV moved it 7.6 mV at l = 1 um,
* 2.1 mV at l = 4 um).
xtailp   sourcep  CONTROL  VSS  VSS  sg13_hv_nmos  w=320u  l=4u  ng=16  ad=60.8p  as=66.8p  pd=326.1u  ps=366.7u
xtailn   sourcen  CONTROL  VSS  VSS  sg13_hv_nmos  w=320u  l=4u  ng=16  ad=60.8p  as=66.8p  pd=326.1u  ps=366.7u

Cw_sourcep    sourcep    VSS  20f   $ wire load, estimate
Cw_sourcen    sourcen    VSS  20f   $ wire load, estimate
Cw_midp       midp       VSS  10f   $ wire load, estimate
Cw_midn       midn       VSS  10f   $ wire load, estimate

* common-mode loop against VCM, drives the tail gates

* bias input, sets the cascode gates
xbias    IB     IB     VSS  VSS  sg13_hv_nmos  w=2u   l=2u    ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* common-mode sense, triode pair on the outputs
* The summed triode current is linear in OUTP + OUTN, so the differential swing leaves
* the sensed level alone. The reference branch is the same pair at VCM.
xsensep  sense      OUTP  VSS  VSS  sg13_hv_nmos  w=1.5u  l=5u    ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
xsensen  sense      OUTN  VSS  VSS  sg13_hv_nmos  w=1.5u  l=5u    ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
xrefp    reference  VCM   VSS  VSS  sg13_hv_nmos  w=1.5u  l=5u    ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
xrefn    reference  VCM   VSS  VSS  sg13_hv_nmos  w=1.5u  l=5u    ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
xcass    mirror     IB    sense      VSS  sg13_hv_nmos  w=10u  l=2u    ng=1  ad=3.4p  as=3.4p  pd=20.7u  ps=20.7u
xcasr    CONTROL    IB    reference  VSS  sg13_hv_nmos  w=10u  l=2u    ng=1  ad=3.4p  as=3.4p  pd=20.7u  ps=20.7u
xmirra   mirror     mirror  VDDA  VDDA  sg13_hv_pmos  w=4u  l=4u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
xmirrb   CONTROL    mirror  VDDA  VDDA  sg13_hv_pmos  w=4u  l=4u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* loop compensation, dominant pole at the tail gates
xccomp   CONTROL  VSS  cap_cmim  w=20u  l=20u

Cw_control    CONTROL    VSS  15f   $ wire load, estimate
Cw_mirror     mirror     VSS  5f    $ wire load, estimate
Cw_sense      sense      VSS  5f    $ wire load, estimate
Cw_reference  reference  VSS  5f    $ wire load, estimate
.ends da3
