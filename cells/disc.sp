* ----------------------------------------------------------------------------
* cells/disc.sp   latch-free comparator with current-set hysteresis
* ----------------------------------------------------------------------------
* Hysteresis is 2 Ih / gm1 wide with Ih = 2 IHYS. The output inverters sit on
* VDDD but take a full VDDA swing at their gates, so they draw no static
* current from VDDD (thick-oxide devices take 3.6 V on the gate).

.subckt disc INP INN IHYS CALB COMP VDDA VDDD VSS

* self bias, 10 uA
XRREF   VDDA    NB      VSS     rppd w=0.5u l=46u b=9
XMNB    NB      NB      VSS     VSS     sg13_hv_nmos w=4u   l=2u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* stage 1, gain 9
XM1     O1N     INP     S1      VSS     sg13_hv_nmos w=25u  l=0.5u ng=2 ad=4.75p as=8.5p  pd=25.76u ps=51.36u
XM2     O1P     INN     S1      VSS     sg13_hv_nmos w=25u  l=0.5u ng=2 ad=4.75p as=8.5p  pd=25.76u ps=51.36u
XMT1    S1      NB      VSS     VSS     sg13_hv_nmos w=24u  l=2u   ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u
XR1P    VDDA    O1P     VSS     rppd w=1u l=77u b=0
XR1N    VDDA    O1N     VSS     rppd w=1u l=77u b=0

* hysteresis pair, driven by stage 2
XMH1    O1N     O2P     SH      VSS     sg13_hv_nmos w=10u  l=0.5u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
XMH2    O1P     O2N     SH      VSS     sg13_hv_nmos w=10u  l=0.5u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
XMHT    SH      IHYS    HX      VSS     sg13_hv_nmos w=8u   l=2u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMHS    HX      CALB    VSS     VSS     sg13_hv_nmos w=8u   l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNH    IHYS    IHYS    VSS     VSS     sg13_hv_nmos w=4u   l=2u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* stage 2, gain 9
XM3     O2N     O1P     S2      VSS     sg13_hv_nmos w=25u  l=0.5u ng=2 ad=4.75p as=8.5p  pd=25.76u ps=51.36u
XM4     O2P     O1N     S2      VSS     sg13_hv_nmos w=25u  l=0.5u ng=2 ad=4.75p as=8.5p  pd=25.76u ps=51.36u
XMT2    S2      NB      VSS     VSS     sg13_hv_nmos w=24u  l=2u   ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u
XR2P    VDDA    O2P     VSS     rppd w=1u l=77u b=0
XR2N    VDDA    O2N     VSS     rppd w=1u l=77u b=0

* stage 3, to single ended
XM5     O3      O2P     S3      VSS     sg13_hv_nmos w=10u  l=0.5u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
XM6     D3      O2N     S3      VSS     sg13_hv_nmos w=10u  l=0.5u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
XMT3    S3      NB      VSS     VSS     sg13_hv_nmos w=16u  l=2u   ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMP5    O3      D3      VDDA    VDDA    sg13_hv_pmos w=10u  l=0.5u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u
XMP6    D3      D3      VDDA    VDDA    sg13_hv_pmos w=10u  l=0.5u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u

* stage 4, rail to rail
XMP7    O4      O3      VDDA    VDDA    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMT4    O4      NB      VSS     VSS     sg13_hv_nmos w=8u   l=2u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* output buffer on VDDD
XMP8    O5      O4      VDDD    VDDD    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMN8    O5      O4      VSS     VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMP9    COMP    O5      VDDD    VDDD    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMN9    COMP    O5      VSS     VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* wire loads, estimate
Cw_NB     NB      VSS  20f
Cw_S1     S1      VSS  5f
Cw_S2     S2      VSS  5f
Cw_S3     S3      VSS  5f
Cw_SH     SH      VSS  5f
Cw_HX     HX      VSS  5f
Cw_O1P    O1P     VSS  10f
Cw_O1N    O1N     VSS  10f
Cw_O2P    O2P     VSS  10f
Cw_O2N    O2N     VSS  10f
Cw_O3     O3      VSS  5f
Cw_D3     D3      VSS  5f
Cw_O4     O4      VSS  5f
Cw_O5     O5      VSS  5f

.ends disc
