* ----------------------------------------------------------------------------
* cells/bias.sp   bias currents, VCM divider, rppd-referenced DAC current
* ----------------------------------------------------------------------------
.subckt bias IBIAS IBPA IBPD IBPAF IBPDF IB2 IB3 IB4 IBDAC VCM VDDA VSS

* input diode, 20 uA
Xinput_diode  IBIAS  IBIAS  VSS  VSS  sg13_hv_nmos  w=8u  l=2u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u

* NMOS sinks from the input diode
Xreference_sink  pgate     IBIAS  VSS  VSS  sg13_hv_nmos  w=8u  l=2u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xcascode_sink    pcascode  IBIAS  VSS  VSS  sg13_hv_nmos  w=4u  l=2u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
* The DAC loop's pair runs on 2.5 uA, for a crossing near 6 MHz.
Xtail            tail      IBIAS  VSS  VSS  sg13_hv_nmos  w=1u  l=2u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* PMOS reference, 20 uA with 0.4 V of rppd degeneration, and cascode gate
* 0.8 V of rppd above a diode
* The degeneration cuts the mirror's own noise, which the preamps' loads
* multiply by a hundred on the way from 10 uA to 1 mA.
Xreference_diode   pgate  pgate  reference_top  VDDA  sg13_hv_pmos  w=16u  l=1u  ng=2  ad=3.04p  as=5.44p  pd=16.76u  ps=33.36u
Xreference_top     VDDA  reference_top  VSS  rppd  w=1u  l=77u  b=0
Xcascode_resistor  VDDA  cascode_source  VSS  rppd  w=1u  l=310u  b=0
Xcascode_diode     pcascode  pcascode  cascode_source  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xpgate_decoupling     pgate     VDDA  cap_cmim  w=18u  l=18u
Xpcascode_decoupling  pcascode  VDDA  cap_cmim  w=18u  l=18u

* cascoded 10 uA outputs into the blocks' diodes, 0.4 V of degeneration
* IBPAF and IBPDF feed the preamps' follower sinks, IBPA and IBPD the rest.
* The comparator biases itself from its own rppd reference, so it takes no output here.
Xibpa_source   ibpa_middle  pgate     ibpa_top  VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibpa_cascode  IBPA  pcascode  ibpa_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibpa_top  VDDA  ibpa_top  VSS  rppd  w=1u  l=154u  b=0
Xibpaf_source   ibpaf_middle  pgate     ibpaf_top  VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibpaf_cascode  IBPAF  pcascode  ibpaf_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibpaf_top  VDDA  ibpaf_top  VSS  rppd  w=1u  l=154u  b=0
Xibpdf_source   ibpdf_middle  pgate     ibpdf_top  VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibpdf_cascode  IBPDF  pcascode  ibpdf_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibpdf_top  VDDA  ibpdf_top  VSS  rppd  w=1u  l=154u  b=0
Xibpd_source   ibpd_middle  pgate     ibpd_top  VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibpd_cascode  IBPD  pcascode  ibpd_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibpd_top  VDDA  ibpd_top  VSS  rppd  w=1u  l=154u  b=0
Xib2_source   ib2_middle  pgate     ib2_top  VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xib2_cascode  IB2  pcascode  ib2_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xib2_top  VDDA  ib2_top  VSS  rppd  w=1u  l=154u  b=0
Xib3_source   ib3_middle  pgate     ib3_top  VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xib3_cascode  IB3  pcascode  ib3_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xib3_top  VDDA  ib3_top  VSS  rppd  w=1u  l=154u  b=0
Xib4_source   ib4_middle  pgate     ib4_top  VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xib4_cascode  IB4  pcascode  ib4_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xib4_top  VDDA  ib4_top  VSS  rppd  w=1u  l=154u  b=0

* VCM, VDDA/2 from two rppd of 82.5 k, 20 uA at 3.3 V
Xdivider_top     VDDA  VCM  VSS  rppd  w=1u  l=320u  b=0
Xdivider_bottom  VCM   VSS  VSS  rppd  w=1u  l=320u  b=0
Xvcm_decoupling  VCM   VSS  cap_cmim  w=45u  l=45u

* IBDAC = VCM / Rdac, so it follows 1/R of rppd and the supply fraction
* The loop forces VCM across Rdac: NMOS pair with PMOS mirror load, output on
* the gate of the PMOS that feeds Rdac; the start-up state (no current in
* Rdac) drives that gate low, so no start-up circuit is needed.
Xsense_pair     amplifier_mirror  dac_sense  tail  VSS  sg13_hv_nmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
Xreference_pair dac_gate          VCM        tail  VSS  sg13_hv_nmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
Xmirror_diode   amplifier_mirror  amplifier_mirror  VDDA  VDDA  sg13_hv_pmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
Xmirror_output  dac_gate          amplifier_mirror  VDDA  VDDA  sg13_hv_pmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
* Miller capacitor across the feed, 5 kohm (about 1/gm of the feed) against its
* right-half-plane zero. With 1 pF from DAC_GATE to VDDA the loop had two slow
* high-impedance poles and 28 deg of margin at 23 MHz (loops bench, tt).
Xdac_compensation  dac_gate  dac_zero  cap_cmim  w=26u  l=26u
Xdac_zero          dac_zero  dac_sense  VSS  rppd  w=1u  l=19u  b=0
Xdac_feed       dac_middle  dac_gate  VDDA        VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xdac_feed_cascode  dac_sense  pcascode  dac_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xdac_resistor   dac_sense  VSS  VSS  rppd  w=1u  l=640u  b=0
Xibdac_source   ibdac_middle  dac_gate  VDDA          VDDA  sg13_hv_pmos  w=8u  l=1u    ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xibdac_cascode  IBDAC         pcascode  ibdac_middle  VDDA  sg13_hv_pmos  w=8u  l=0.5u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u

* wire loads
Cw_pgate      pgate      VSS  20f  $ wire load, estimate
Cw_pcascode   pcascode   VSS  20f  $ wire load, estimate
Cw_tail       tail       VSS  5f   $ wire load, estimate
Cw_dac_gate   dac_gate   VSS  5f   $ wire load, estimate
Cw_dac_sense  dac_sense  VSS  5f   $ wire load, estimate

.ends bias
