* ----------------------------------------------------------------------------
* cells/lvlup.sp   VDDD to VDDA level shifter, complementary outputs
* ----------------------------------------------------------------------------
* The pull-downs see only VDDD on their gates, so the latch PMOS are long and
* narrow: at ss and 1.08 V the NMOS must still win by a wide margin.

.subckt lvlup A Y YB VDDA VDDD VSS

* input inverter on VDDD
XMPI    AB      A       VDDD    VDDD    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMNI    AB      A       VSS     VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* cross-coupled latch
XMN1    XB      A       VSS     VSS     sg13_hv_nmos w=16u  l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMN2    X       AB      VSS     VSS     sg13_hv_nmos w=16u  l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMP1    XB      X       VDDA    VDDA    sg13_hv_pmos w=1u   l=1u   ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u
XMP2    X       XB      VDDA    VDDA    sg13_hv_pmos w=1u   l=1u   ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u

* output inverters on VDDA, 50 fF each
XMPY    Y       XB      VDDA    VDDA    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMNY    Y       XB      VSS     VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMPYB   YB      X       VDDA    VDDA    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMNYB   YB      X       VSS     VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* wire loads, estimate
Cw_AB     AB      VSS  5f
Cw_X      X       VSS  5f
Cw_XB     XB      VSS  5f

.ends lvlup
