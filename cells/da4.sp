* ----------------------------------------------------------------------------
* cells/da4.sp   pre-discriminator gain stage with threshold pair
* ----------------------------------------------------------------------------
* Gain is RL / (1/gm + RS/2). The trim DAC sinks its units from OUTP and OUTN,
* so its LSB at the input is 2 Iunit (1/gm + RS/2), about 2.75 mV.

.subckt da4 INP INN THP THN CAL CALB OUTP OUTN IB VCM VDDA VSS

* bias input, 10 uA
XMB     IB      IB      VSS     VSS     sg13_hv_nmos w=4u   l=2u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMBN    PB      IB      VSS     VSS     sg13_hv_nmos w=4u   l=2u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMBP    PB      PB      VDDA    VDDA    sg13_hv_pmos w=8u   l=2u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* loads, 5.7 kohm each
XRLP    VDDA    OUTP    VSS     rppd w=2u l=43.6u b=0
XRLN    VDDA    OUTN    VSS     rppd w=2u l=43.6u b=0

* signal pair; the INN device drains OUTP
XM1     OUTN    INP     SP1     VSS     sg13_hv_nmos w=80u  l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XM2     OUTP    INN     SN1     VSS     sg13_hv_nmos w=80u  l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XRS1    SP1     SN1     VSS     rppd w=2u l=6.7u b=0

* threshold pair, a copy of the signal pair with its drains crossed
XM3     OUTP    THPG    SP2     VSS     sg13_hv_nmos w=80u  l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XM4     OUTN    THNG    SN2     VSS     sg13_hv_nmos w=80u  l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XRS2    SP2     SN2     VSS     rppd w=2u l=6.7u b=0

* split tails, set by the common-mode loop
XMT1    SP1     CMC     VSS     VSS     sg13_hv_nmos w=26u  l=1u   ng=2 ad=4.94p as=8.84p pd=26.76u ps=53.36u
XMT2    SN1     CMC     VSS     VSS     sg13_hv_nmos w=26u  l=1u   ng=2 ad=4.94p as=8.84p pd=26.76u ps=53.36u
XMT3    SP2     CMC     VSS     VSS     sg13_hv_nmos w=26u  l=1u   ng=2 ad=4.94p as=8.84p pd=26.76u ps=53.36u
XMT4    SN2     CMC     VSS     VSS     sg13_hv_nmos w=26u  l=1u   ng=2 ad=4.94p as=8.84p pd=26.76u ps=53.36u

* threshold pins, series gates open during calibration
XSPN    THP     CALB    THPG    VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XSPP    THP     CAL     THPG    VDDA    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XSNN    THN     CALB    THNG    VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XSNP    THN     CAL     THNG    VDDA    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* matched clamps of both threshold gates to VCM
XCPN    THPG    CAL     VCM     VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XCPP    THPG    CALB    VCM     VDDA    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XCNN    THNG    CAL     VCM     VSS     sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XCNP    THNG    CALB    VCM     VDDA    sg13_hv_pmos w=4u   l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* common-mode sense, two PMOS pairs against VCM
XMCTA   CA      PB      VDDA    VDDA    sg13_hv_pmos w=8u   l=2u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCTB   CB      PB      VDDA    VDDA    sg13_hv_pmos w=8u   l=2u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMC1    CMX     OUTP    CA      VDDA    sg13_hv_pmos w=20u  l=0.5u ng=2 ad=3.8p  as=6.8p  pd=20.76u ps=41.36u
XMC2    CMC     VCM     CA      VDDA    sg13_hv_pmos w=20u  l=0.5u ng=2 ad=3.8p  as=6.8p  pd=20.76u ps=41.36u
XMC3    CMX     OUTN    CB      VDDA    sg13_hv_pmos w=20u  l=0.5u ng=2 ad=3.8p  as=6.8p  pd=20.76u ps=41.36u
XMC4    CMC     VCM     CB      VDDA    sg13_hv_pmos w=20u  l=0.5u ng=2 ad=3.8p  as=6.8p  pd=20.76u ps=41.36u
XMCX    CMX     CMX     VSS     VSS     sg13_hv_nmos w=2u   l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XMCY    CMC     CMX     VSS     VSS     sg13_hv_nmos w=2u   l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u

* dominant pole of the common-mode loop, 5 pF
* With 1 pF the loop crossed unity at 114 MHz with 28 deg of margin.
XCC     CMC     VSS     cap_cmim w=58u l=58u

* wire loads, estimate
Cw_PB     PB      VSS  10f
Cw_SP1    SP1     VSS  10f
Cw_SN1    SN1     VSS  10f
Cw_SP2    SP2     VSS  10f
Cw_SN2    SN2     VSS  10f
Cw_THPG   THPG    VSS  10f
Cw_THNG   THNG    VSS  10f
Cw_CMC    CMC     VSS  20f
Cw_CMX    CMX     VSS  10f
Cw_CA     CA      VSS  5f
Cw_CB     CB      VSS  5f

.ends da4
