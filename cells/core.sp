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

* input pair, moderate inversion
xinp     OUTN   INP    sourcep  VSS  sg13_hv_nmos  w=80u  l=0.5u  ng=8  ad=15.2p  as=18.2p  pd=83u    ps=104u
xinn     OUTP   INN    sourcen  VSS  sg13_hv_nmos  w=80u  l=0.5u  ng=8  ad=15.2p  as=18.2p  pd=83u    ps=104u

* loads, 11 kohm
xloadp   VDDA   OUTP   VSS  rppd  w=1u  l=42.2u  b=0
xloadn   VDDA   OUTN   VSS  rppd  w=1u  l=42.2u  b=0

* pole-zero network, R1 || (R2 + C2), 11.9 k || (2 x 7.3 k + 17.4 pF)
* Not a cancellation of the preamp's 154 ns pole: with the tube's fixed
* 470 pF high-pass and the ion tail's 1/t shape, a cancelling network left
* 2.3-3.9% of the peak after 500 ns over the corners (extracted core). This
* slow lead (zero 460 ns, pole 250 ns, gain rising 1.8 times) lifts the tail
* that the 700 ns cut leaves, and with DA3 and the RC section sets 1.86-1.95%
* (extracted core). The values were fitted over all four corners together;
* all shaping constants are rppd x cmim, so they move together over corners.
xr1      sourcep  sourcen  VSS  rppd  w=1u  l=45.87u  b=0
xr2p     sourcep  midp     VSS  rppd  w=1u  l=28.11u  b=0
xr2n     sourcen  midn     VSS  rppd  w=1u  l=28.11u  b=0
xc2      midp     midn     cap_cmim  w=107.49u  l=107.49u

* tails, gate from the common-mode loop
* Wide and short for a low Vdsat: PA sits at 1.13 V at ff, 85 C, where the
* tails keep 0.19 V above Vdsat.
xtailp   sourcep  control  VSS  VSS  sg13_hv_nmos  w=128u  l=1u  ng=8  ad=24.32p  as=29.12p  pd=131u  ps=163.6u
xtailn   sourcen  control  VSS  VSS  sg13_hv_nmos  w=128u  l=1u  ng=8  ad=24.32p  as=29.12p  pd=131u  ps=163.6u

* common-mode loop, dominant pole at the tail gates
* 4.5 pF, because the wide tails raise the loop's gain; 67-72 deg over the
* corners, loop broken at the sense gates (schematic).
xcm      OUTP  OUTN  VCM  control  IB  VDDA  VSS  cmfb
xccomp   control  VSS  cap_cmim  w=55u  l=55u
.ends da2

* ============================================================================
* DA3, bipolar CR shaper, degenerated NMOS pair
* ============================================================================
.subckt da3 INP INN CAL OUTP OUTN IB VCM VDDA VSS

* input pair, wide for a low VGS that leaves room for the cascoded tails
xinp     OUTN   INP    sourcep  VSS  sg13_hv_nmos  w=320u  l=0.45u  ng=32  ad=60.8p  as=63.8p  pd=332.2u  ps=352.8u
xinn     OUTP   INN    sourcen  VSS  sg13_hv_nmos  w=320u  l=0.45u  ng=32  ad=60.8p  as=63.8p  pd=332.2u  ps=352.8u

* loads, 8.25 kohm
xloadp   VDDA   OUTP   VSS  rppd  w=1u  l=31.6u  b=0
xloadn   VDDA   OUTN   VSS  rppd  w=1u  l=31.6u  b=0

* differentiator, series R3-C3 between the sources, 2 x 0.53 k + 3.37 pF
* (3.6 ns); short, so the pair's own 1/gm sets much of the gain and the
* shaping rests on the CR time constant and the poles before it.
xr3p     sourcep  midp     VSS  rppd  w=2u  l=3.8u  b=0
xr3n     sourcen  midn     VSS  rppd  w=2u  l=3.8u  b=0
xc3      midp     midn     cap_cmim  w=47.38u  l=47.38u

* output pole, 38 fF floating so the common-mode loop does not see it; with
* the DA4 load and wiring it trims the peaking time rather than setting it.
xcload   OUTP   OUTN   cap_cmim  w=4.95u  l=4.95u

* calibration short across the inputs, open when CAL is low
xcal     INP    CAL    INN      VSS  sg13_hv_nmos  w=10u  l=0.5u  ng=2  ad=1.9p   as=3.4p   pd=10.8u  ps=21.4u

* cascoded tails
* The CAL short removes DA2's DC output difference from DA3's inputs and so
* moves DA3's sources apart by that difference; the tails' output conductance
* turns it into an output offset that exists only outside calibration. The
* cascodes cut that conductance by their gain. They are wide for a low VGS,
* which puts the tails' drains 0.30-0.38 V above ground from the IB diode.
xcasp    sourcep  IB       tailp  VSS  sg13_hv_nmos  w=640u  l=0.5u  ng=32  ad=121.6p  as=127.6p  pd=652.2u  ps=692.8u
xcasn    sourcen  IB       tailn  VSS  sg13_hv_nmos  w=640u  l=0.5u  ng=32  ad=121.6p  as=127.6p  pd=652.2u  ps=692.8u
xtailp   tailp    control  VSS    VSS  sg13_hv_nmos  w=320u  l=1u    ng=16  ad=60.8p  as=66.8p  pd=326.1u  ps=366.7u
xtailn   tailn    control  VSS    VSS  sg13_hv_nmos  w=320u  l=1u    ng=16  ad=60.8p  as=66.8p  pd=326.1u  ps=366.7u

* common-mode loop, dominant pole at the tail gates
* 2.4 pF for 55-62 deg over the corners, loop broken at the sense gates
* (schematic); the wide cascodes and input pair load the loop's fast nodes.
xcm      OUTP  OUTN  VCM  control  IB  VDDA  VSS  cmfb
xccomp   control  VSS  cap_cmim  w=40u  l=40u
.ends da3

* ============================================================================
* core: DA2 into DA3 through an RC section
* ============================================================================
.subckt core INP INN CAL OUTP OUTN IB2 IB3 VCM VDDA VSS
xda2     INP  INN  d2p  d2n  IB2  VCM  VDDA  VSS       da2

* RC section, a third shaping pole that tracks the others
* 8.8 k each side into 34 fF across DA3's inputs and, mostly, the gate load
* of DA3's wide pair; it shortens the positive lobe of the shaped pulse for a
* given peaking time and with it the dip that the ion tail's 700 ns cut leaves.
xrxp     d2p  d3inp  VSS  rppd  w=1u  l=34.13u  b=0
xrxn     d2n  d3inn  VSS  rppd  w=1u  l=34.13u  b=0
xcx      d3inp  d3inn  cap_cmim  w=4.74u  l=4.74u
xda3     d3inp  d3inn  CAL  OUTP  OUTN  IB3  VCM  VDDA  VSS  da3
.ends core
