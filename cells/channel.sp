* ----------------------------------------------------------------------------
* cells/channel.sp   Medrik channel top, leaves wired
* ----------------------------------------------------------------------------
.include bias.sp
.include preamp.sp
.include core.sp
.include da4.sp
.include trimdac.sp
.include disc.sp
.include lvlup.sp

.subckt channel VDDA VDDD VSS IN INB IBIAS THP THN IHYS COMP T5 T4 T3 T2 T1 T0 CAL

* bias and references
xbias    IBIAS ibpa ibpd ibpaf ibpdf ib2 ib3 ib4 ibdac vcm VDDA VSS  bias

* preamplifier and its dummy
xpa      IN  pa ibpa ibpaf VDDA VSS  preamp
xpd      INB pd ibpd ibpdf VDDA VSS  preamp

* pole-zero stage and shaper
xcore    pa  pd  cala d3p d3n ib2 ib3 vcm VDDA VSS   core

* pre-discriminator gain with trim
xda4     d3p d3n THP THN cala calb d4p d4n ib4 vcm VDDA VSS  da4
xdac     t5a t4a t3a t2a t1a t0a t5b t4b t3b t2b t1b t0b cala d4p d4n ibdac VDDA VSS  trimdac

* discriminator
xdisc    d4p d4n IHYS calb COMP VDDA VDDD VSS  disc

* trim word to the analog supply
xls5     T5  t5a  t5b  VDDA VDDD VSS  lvlup
xls4     T4  t4a  t4b  VDDA VDDD VSS  lvlup
xls3     T3  t3a  t3b  VDDA VDDD VSS  lvlup
xls2     T2  t2a  t2b  VDDA VDDD VSS  lvlup
xls1     T1  t1a  t1b  VDDA VDDD VSS  lvlup
xls0     T0  t0a  t0b  VDDA VDDD VSS  lvlup
xlscal   CAL cala calb VDDA VDDD VSS  lvlup

* wire loads between blocks, estimate
Cw_pa    pa    VSS  40f
Cw_pd    pd    VSS  40f
Cw_d3p   d3p   VSS  25f
Cw_d3n   d3n   VSS  25f
Cw_d4p   d4p   VSS  30f
Cw_d4n   d4n   VSS  30f
Cw_vcm   vcm   VSS  60f
Cw_ibpa  ibpa  VSS  30f
Cw_ibpd  ibpd  VSS  30f
Cw_ibpaf ibpaf VSS  30f
Cw_ibpdf ibpdf VSS  30f
Cw_ib2   ib2   VSS  20f
Cw_ib3   ib3   VSS  20f
Cw_ib4   ib4   VSS  20f
Cw_ibdac ibdac VSS  20f
Cw_cala  cala  VSS  40f
Cw_calb  calb  VSS  30f
Cw_t5a   t5a   VSS  20f
Cw_t4a   t4a   VSS  15f
Cw_t3a   t3a   VSS  10f
Cw_t2a   t2a   VSS  10f
Cw_t1a   t1a   VSS  10f
Cw_t0a   t0a   VSS  10f
Cw_t5b   t5b   VSS  20f
Cw_t4b   t4b   VSS  15f
Cw_t3b   t3b   VSS  10f
Cw_t2b   t2b   VSS  10f
Cw_t1b   t1b   VSS  10f
Cw_t0b   t0b   VSS  10f
.ends channel
