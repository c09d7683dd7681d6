* ----------------------------------------------------------------------------
* cells/core.sp   DA2-DA3 core: pole-zero stage and shaper
* ----------------------------------------------------------------------------

* ============================================================================
* common-mode loop against VCM, drives the tail gates
* ============================================================================
.subckt cmfb OUTP OUTN VCM CONTROL IB VDDA VSS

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
.ends cmfb

* ============================================================================
* DA2, pole-zero stage, degenerated NMOS pair
* ============================================================================
.subckt da2 INP INN OUTP OUTN IB VCM VDDA VSS

* input pair, moderate inversion for gm*Rs near 6
xinp     OUTN   INP    sourcep  VSS  sg13_hv_nmos  w=80u  l=0.5u  ng=8  ad=15.2p  as=18.2p  pd=83u    ps=104u
xinn     OUTP   INN    sourcen  VSS  sg13_hv_nmos  w=80u  l=0.5u  ng=8  ad=15.2p  as=18.2p  pd=83u    ps=104u

* loads, 11 kohm
xloadp   VDDA   OUTP   VSS  rppd  w=1u  l=42.2u  b=0
xloadn   VDDA   OUTN   VSS  rppd  w=1u  l=42.2u  b=0

* pole-zero network, R1 || (R2 + C2)
* C2*R2 is set to 92 ns because body effect and 1/gm pull the stage pole to
* 100 ns. The zero C2*(R1+R2) sits at 155 ns, ahead of the preamp's 180 ns
* Rf*Cf: the tube's 470 pF coupling adds a slow high-pass that exact
* cancellation leaves in the ion tail's recovery. Both are rppd x cmim, so
* the ratio holds over corners.
xr1      sourcep  sourcen  VSS  rppd  w=1u  l=31.9u  b=0
xr2p     sourcep  midp     VSS  rppd  w=1u  l=23.7u  b=0
xr2n     sourcen  midn     VSS  rppd  w=1u  l=23.7u  b=0
xc2      midp     midn     cap_cmim  w=70.5u  l=70.5u

* tails, gate from the common-mode loop
xtailp   sourcep  control  VSS  VSS  sg13_hv_nmos  w=32u  l=2u  ng=4  ad=6.08p  as=8.48p  pd=33.5u  ps=50.1u
xtailn   sourcen  control  VSS  VSS  sg13_hv_nmos  w=32u  l=2u  ng=4  ad=6.08p  as=8.48p  pd=33.5u  ps=50.1u

* common-mode loop, dominant pole at the tail gates
xcm      OUTP  OUTN  VCM  control  IB  VDDA  VSS  cmfb
xccomp   control  VSS  cap_cmim  w=36.5u  l=36.5u
.ends da2

* ============================================================================
* DA3, bipolar CR shaper, degenerated NMOS pair
* ============================================================================
.subckt da3 INP INN CAL OUTP OUTN IB VCM VDDA VSS

* input pair, moderate inversion for gm*Rs near 5
xinp     OUTN   INP    sourcep  VSS  sg13_hv_nmos  w=160u  l=0.5u  ng=16  ad=30.4p  as=33.4p  pd=166u  ps=187u
xinn     OUTP   INN    sourcen  VSS  sg13_hv_nmos  w=160u  l=0.5u  ng=16  ad=30.4p  as=33.4p  pd=166u  ps=187u

* loads, 8.25 kohm
xloadp   VDDA   OUTP   VSS  rppd  w=1u  l=31.6u  b=0
xloadn   VDDA   OUTN   VSS  rppd  w=1u  l=31.6u  b=0

* differentiator, series R3-C3 between the sources, C3 3.9 pF
* The effective time constant is C3 (R3 + 2/gm), about 20 ns.
xr3p     sourcep  midp     VSS  rppd  w=2u  l=8.75u  b=0
xr3n     sourcen  midn     VSS  rppd  w=2u  l=8.75u  b=0
xc3      midp     midn     cap_cmim  w=51.0u  l=51.0u

* output pole, floating so the common-mode loop does not see it
xcload   OUTP   OUTN   cap_cmim  w=19u  l=19u

* calibration short across the inputs, open when CAL is low
xcal     INP    CAL    INN      VSS  sg13_hv_nmos  w=10u  l=0.5u  ng=2  ad=1.9p   as=3.4p   pd=10.8u  ps=21.4u

* cascoded tails
* The CAL short removes DA2's DC output difference from DA3's inputs and so
* moves DA3's sources apart by that difference; the tails' output conductance
* turns it into an output offset that exists only outside calibration. The
* cascodes cut that conductance by their gain.
xcasp    sourcep  IB       tailp  VSS  sg13_hv_nmos  w=320u  l=0.5u  ng=16  ad=60.8p  as=66.8p  pd=326.1u  ps=366.7u
xcasn    sourcen  IB       tailn  VSS  sg13_hv_nmos  w=320u  l=0.5u  ng=16  ad=60.8p  as=66.8p  pd=326.1u  ps=366.7u
xtailp   tailp    control  VSS    VSS  sg13_hv_nmos  w=320u  l=1u    ng=16  ad=60.8p  as=66.8p  pd=326.1u  ps=366.7u
xtailn   tailn    control  VSS    VSS  sg13_hv_nmos  w=320u  l=1u    ng=16  ad=60.8p  as=66.8p  pd=326.1u  ps=366.7u

* common-mode loop, dominant pole at the tail gates
* 1.5 pF: the cascodes' pole left 47 deg of margin with 0.6 pF (loops bench, tt).
xcm      OUTP  OUTN  VCM  control  IB  VDDA  VSS  cmfb
xccomp   control  VSS  cap_cmim  w=32u  l=32u
.ends da3

* ============================================================================
* core: DA2 into DA3
* ============================================================================
.subckt core INP INN CAL OUTP OUTN IB2 IB3 VCM VDDA VSS
xda2     INP  INN  d2p  d2n  IB2  VCM  VDDA  VSS       da2
xda3     d2p  d2n  CAL  OUTP  OUTN  IB3  VCM  VDDA  VSS  da3
.ends core
