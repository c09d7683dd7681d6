* ----------------------------------------------------------------------------
* cells/da4.sp   pre-discriminator gain stage with threshold pair
* ----------------------------------------------------------------------------
* Gain is RL / (1/gm + RS/2). The trim DAC sinks its units from OUTP and OUTN,
* so its LSB at the input is 2 Iunit (1/gm + RS/2), 2.57 mV (trim bench, tt).
* A 0.45 V threshold puts -Av 0.45 V across the outputs at rest, so the gain
* is near 2.7, where both ends of that swing keep the devices saturated at
* VDDA = 3.0 V; PMOS sources carry the pair current that the loads cannot.

.subckt da4 INP INN THP THN CAL CALB OUTP OUTN IB VCM VDDA VSS

* bias input, 10 uA
XMB     IB      IB      VSS     VSS     sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* loads, 3 kohm each
XRLP    VDDA    OUTP    VSS     rppd w=2u l=23.5u b=0
XRLN    VDDA    OUTN    VSS     rppd w=2u l=23.5u b=0

* PMOS sources beside the loads, set by the common-mode loop
* About 0.25 mA each; wide and long for a low Vdsat and a high ro at the
* top of the output swing.
XMPP    OUTP    CMC     VDDA    VDDA    sg13_hv_pmos w=360u l=1.5u ng=12 ad=68.4p as=77.4p pd=364.6u ps=425.2u
XMPN    OUTN    CMC     VDDA    VDDA    sg13_hv_pmos w=360u l=1.5u ng=12 ad=68.4p as=77.4p pd=364.6u ps=425.2u

* signal pair; the INN device drains OUTP
* Wide for a low 1/gm beside RS, so that RS sets most of the gain and the
* pair keeps 89-94% of it at 0.45 V (threshold bench, four corners).
XM1     DN1     INP     SP1     VSS     sg13_hv_nmos w=120u l=0.45u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XM2     DP1     INN     SN1     VSS     sg13_hv_nmos w=120u l=0.45u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XRS1    SP1     SN1     VSS     rppd w=2u l=11.4u b=0

* threshold pair, a copy of the signal pair with its drains crossed
XM3     DP2     THPG    SP2     VSS     sg13_hv_nmos w=120u l=0.45u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XM4     DN2     THNG    SN2     VSS     sg13_hv_nmos w=120u l=0.45u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XRS2    SP2     SN2     VSS     rppd w=2u l=11.4u b=0

* cascodes, gates at VC
* They keep the signal gates free of Miller capacitance, so DA3 sees the
* same load at 10 and 80 fC; the threshold pair has them too, so that both
* pairs see the same drain voltage and the pins keep a scale of 1.
XMK1    OUTN    VC      DN1     VSS     sg13_hv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XMK2    OUTP    VC      DP1     VSS     sg13_hv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XMK3    OUTP    VC      DP2     VSS     sg13_hv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
XMK4    OUTN    VC      DN2     VSS     sg13_hv_nmos w=120u l=0.5u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u

* clamp of OUTN's fall
* A large pulse would pull OUTN down until the INP side left saturation and
* its gate capacitance grew; the clamp, a follower from VCL, stops OUTN a few
* tenths of a volt below the common mode. A positive threshold moves OUTN
* up, so the clamp stays off while the comparator decides.
XMCL    VDDA    VCL     OUTN    VSS     sg13_hv_nmos w=48u  l=0.5u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u

* split tails, 345 uA each from the bias diode
* A pair would switch fully near 0.75 V, well above the largest threshold.
XMT1    SP1     IB      VSS     VSS     sg13_hv_nmos w=152u l=1u   ng=4 ad=28.88p as=40.28p pd=153.5u ps=230.1u
XMT2    SN1     IB      VSS     VSS     sg13_hv_nmos w=152u l=1u   ng=4 ad=28.88p as=40.28p pd=153.5u ps=230.1u
XMT3    SP2     IB      VSS     VSS     sg13_hv_nmos w=152u l=1u   ng=4 ad=28.88p as=40.28p pd=153.5u ps=230.1u
XMT4    SN2     IB      VSS     VSS     sg13_hv_nmos w=152u l=1u   ng=4 ad=28.88p as=40.28p pd=153.5u ps=230.1u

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

* clamp gate 0.8 VDDA, cascode gate 0.72 VDDA, common mode 0.6 VDDA
* The outputs sit above VCM: the low end of the swing is bound to the
* threshold gates at VCM + 0.225 V, the high end to VDDA.
XRRT    VDDA    VCL     VSS     rppd w=0.5u l=64.0u b=0
XRRL    VCL     VC      VSS     rppd w=0.5u l=25.6u b=0
XRRM    VC      REF     VSS     rppd w=0.5u l=38.4u b=0
XRRB    REF     VSS     VSS     rppd w=0.5u l=192u b=0
XCVC    VC      VSS     cap_cmim w=20u l=20u

* common-mode sense, two degenerated NMOS pairs against REF
* 10 uA into 100 kohm per pair: linear beyond the +-0.65 V that each output
* swings, so the sensed mean stays the true one.
XMC1    CMX     OUTP    SA1     VSS     sg13_hv_nmos w=8u   l=1u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMC2    CMC     REF     SA2     VSS     sg13_hv_nmos w=8u   l=1u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRDA    SA1     SA2     VSS     rppd w=0.5u l=192u b=0
XMC3    CMX     OUTN    SB1     VSS     sg13_hv_nmos w=8u   l=1u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMC4    CMC     REF     SB2     VSS     sg13_hv_nmos w=8u   l=1u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRDB    SB1     SB2     VSS     rppd w=0.5u l=192u b=0
XMTA1   SA1     IB      VSS     VSS     sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMTA2   SA2     IB      VSS     VSS     sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMTB1   SB1     IB      VSS     VSS     sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMTB2   SB2     IB      VSS     VSS     sg13_hv_nmos w=4u   l=1u   ng=1 ad=1.36p as=1.36p pd=8.68u  ps=8.68u
XMCX    CMX     CMX     VDDA    VDDA    sg13_hv_pmos w=8u   l=1u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMCY    CMC     CMX     VDDA    VDDA    sg13_hv_pmos w=8u   l=1u   ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* dominant pole of the common-mode loop, 2 pF
XCC     CMC     VDDA    cap_cmim w=36.5u l=36.5u

* wire loads, estimate
Cw_SP1    SP1     VSS  10f
Cw_SN1    SN1     VSS  10f
Cw_SP2    SP2     VSS  10f
Cw_SN2    SN2     VSS  10f
Cw_THPG   THPG    VSS  10f
Cw_THNG   THNG    VSS  10f
Cw_CMC    CMC     VSS  20f
Cw_CMX    CMX     VSS  10f
Cw_REF    REF     VSS  10f
Cw_VCL    VCL     VSS  10f
Cw_VC     VC      VSS  10f
Cw_DN1    DN1     VSS  5f
Cw_DP1    DP1     VSS  5f
Cw_DN2    DN2     VSS  5f
Cw_DP2    DP2     VSS  5f
Cw_SA1    SA1     VSS  5f
Cw_SA2    SA2     VSS  5f
Cw_SB1    SB1     VSS  5f
Cw_SB2    SB2     VSS  5f

.ends da4
