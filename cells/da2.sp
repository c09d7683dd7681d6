* ----------------------------------------------------------------------------
* cells/da2.sp   pole-zero stage, degenerated NMOS pair
* ----------------------------------------------------------------------------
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
* cancellation leaves in the ion tail's recovery (3.6% of peak at tt, 3.2%
* with this zero). Both are rppd x cmim, so the ratio holds over corners.
xr1      sourcep  sourcen  VSS  rppd  w=1u  l=31.9u  b=0
xr2p     sourcep  midp     VSS  rppd  w=1u  l=23.7u  b=0
xr2n     sourcen  midn     VSS  rppd  w=1u  l=23.7u  b=0
xc2      midp     midn     cap_cmim  w=70.5u  l=70.5u

* tails, gate from the common-mode loop
xtailp   sourcep  CONTROL  VSS  VSS  sg13_hv_nmos  w=32u  l=2u  ng=4  ad=6.08p  as=8.48p  pd=33.5u  ps=50.1u
xtailn   sourcen  CONTROL  VSS  VSS  sg13_hv_nmos  w=32u  l=2u  ng=4  ad=6.08p  as=8.48p  pd=33.5u  ps=50.1u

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
xccomp   CONTROL  VSS  cap_cmim  w=36.5u  l=36.5u

Cw_control    CONTROL    VSS  15f   $ wire load, estimate
Cw_mirror     mirror     VSS  5f    $ wire load, estimate
Cw_sense      sense      VSS  5f    $ wire load, estimate
Cw_reference  reference  VSS  5f    $ wire load, estimate
.ends da2
