* ----------------------------------------------------------------------------
* cells/preamp.sp   charge-sensitive preamplifier, power-up clamp, output limiter
* ----------------------------------------------------------------------------
.subckt preamp IN OUT IB IBF VDDA VSS

* amplifier: input device, regulated cascode, cascoded load, follower

* input device, 4800/0.45 at 1 mA, gm about 24 mS
* Split in ten instances because the kit's model lumps a fixed gate and well
* resistance into each instance; one 4800 um instance reads 1.1 nV/rtHz.
* Fingers of 60 um, each unit drawn as two halves of four: the extraction
* makes every finger a device of its own, and wide fingers keep the
* channel's simulations short.
Xinput1   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput2   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput3   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput4   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput5   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput6   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput7   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput8   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput9   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u
Xinput10  drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=8   ad=91.2p  as=127.2p  pd=483.04u  ps=724.24u

* bleed, 0.7 mA straight into the input drain
* Most of the input current bypasses the cascode, so the devices on OUT stay
* small; OUT's capacitance over gm sets Zin. Fingers of 35 um, the tallest
* that keeps the whole well within the kit's latch-up distance of a tie.
Xbleed               drain  pgate  bleed_source  VDDA  sg13_hv_pmos  w=560u  l=1u  ng=16  ad=106.4p  as=116.9p  pd=566.08u  ps=636.68u
Xbleed_degeneration  VDDA   bleed_source  VSS  rppd  w=6u  l=9.72u  b=0

* regulated cascode, 0.3 mA, boost at 40 uA
* The boost amplifier holds the input drain at one VGS and lifts the output
* resistance at OUT to several Mohm, so that Zin stays low down to 1 MHz.
* An overload cuts the input device off and rails ncascode low; a small
* compensation capacitor lets ncascode slew back soon after it.
* The cascode has fingers of 40 um, to stand beside the input row.
Xcascode     OUT       ncascode  drain         VSS   sg13_hv_nmos  w=120u  l=0.45u  ng=3  ad=28.8p  as=28.8p  pd=161.44u  ps=161.44u
Xboost       ncascode  drain     VSS           VSS   sg13_hv_nmos  w=16u   l=1u     ng=2  ad=3.04p  as=5.44p  pd=16.76u  ps=33.36u
Xboost_load  ncascode  pgate     boost_source  VDDA  sg13_hv_pmos  w=32u   l=1u     ng=2  ad=6.08p  as=10.88p  pd=32.76u  ps=65.36u
Xboost_degeneration  VDDA  boost_source  VSS  rppd  w=1u  l=28.9u  b=0
Xboost_compensation  ncascode  VSS  cap_cmim  w=21.6u  l=21.6u

* cascoded load, 0.3 mA, 0.3 V of rppd degeneration against its noise
* Fingers of 30 um, fewer devices in the extraction.
Xload_degeneration  VDDA  load_source  VSS  rppd  w=2u  l=7.5u  b=0
Xload          load_middle  pgate     load_source  VDDA  sg13_hv_pmos  w=240u  l=1u    ng=8   ad=45.6p   as=54.6p   pd=243.04u  ps=303.64u
Xload_cascode  OUT          pcascode  load_middle  VDDA  sg13_hv_pmos  w=76u   l=0.4u  ng=4   ad=14.44p  as=20.14p  pd=77.52u  ps=116.1u

* follower, 0.13 mA, wide for a pole near 1 GHz; FEEDBACK sits one VGS below OUT
* The sink has a bias input of its own, IBF: the signal on FEEDBACK reaches
* the sink's gate through Cgd, and must not reach IB and the PMOS gate line.
Xfollower       VDDA      OUT  FEEDBACK  VSS  sg13_hv_nmos  w=100u  l=0.45u  ng=4  ad=19p    as=26.5p   pd=101.5u  ps=152.1u
Xfollower_sink  FEEDBACK  IBF  VSS       VSS  sg13_hv_nmos  w=52u   l=2u     ng=4  ad=9.88p  as=13.78p  pd=53.52u  ps=80.12u
Xfollower_diode IBF       IBF  VSS       VSS  sg13_hv_nmos  w=4u    l=2u     ng=1  ad=1.36p  as=1.36p   pd=8.68u   ps=8.68u

* bias from the 10 uA at IB
Xbias_diode  IB  IB  VSS  VSS  sg13_hv_nmos  w=4u  l=2u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* PMOS gate, 80 uA reference with the load's degeneration, and its filter
* The loads multiply any noise of this line by their 1 mA, so a hold
* capacitor on the reference and one rppd-cmim section filter it. A slower
* filter would delay start-up: every later change of the load current moves
* IN through Rf and the 470 pF coupling.
Xpgate_sink          pgate_reference  IB     VSS           VSS   sg13_hv_nmos  w=32u  l=2u  ng=4  ad=6.08p   as=8.48p   pd=33.52u  ps=50.12u
Xpgate_diode         pgate_reference  pgate_reference  pgate_source  VDDA  sg13_hv_pmos  w=64u  l=1u  ng=8  ad=12.16p  as=14.56p  pd=67.04u  ps=83.64u
Xpgate_degeneration  VDDA   pgate_source  VSS  rppd  w=4u  l=58u  b=0
Xpgate_hold          pgate_reference  VDDA  cap_cmim  w=115u  l=115u
Xpgate_filter        pgate_reference  pgate  VSS  rppd  w=1u  l=50u  b=0
Xpgate_decoupling    pgate  VDDA  cap_cmim  w=68u  l=68u

* PMOS cascode gate, 0.7 V of rppd above a diode at the cascode's density
* Its noise reaches OUT through the cascode only and needs no filter.
* The resistor is folded in five (b=4) to stand under the capacitors; its l
* gives the straight bar's 271.6 um through the kit's bend allowance.
Xpcascode_sink        pcascode  IB        VSS              VSS   sg13_hv_nmos  w=4u    l=2u    ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
Xpcascode_diode       pcascode  pcascode  pcascode_source  VDDA  sg13_hv_pmos  w=2.5u  l=0.4u  ng=1  ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
Xpcascode_resistor    VDDA  pcascode_source  VSS  rppd  w=1u  l=53.305u  b=4
Xpcascode_decoupling  pcascode  VDDA  cap_cmim  w=26u  l=26u

* feedback: Rf parallel Cf, and the power-up clamp

* Rf 360 k parallel Cf 0.43 pF, tau 154 ns; chosen with the core's shaping
* for the tail after 500 ns, and for a sensitivity of 10.1 mV/fC at tt.
* Cf sets 2.6 mV/fC with the follower's gain of 0.89, and lowers Zin.
Xfeedback_resistor   FEEDBACK  IN  VSS  rppd  w=0.5u  l=70.21u  b=9
Xfeedback_capacitor  FEEDBACK  IN  cap_cmim  w=16.87u  l=16.87u

* power-up clamp
* It charges the 470 pF coupling at power-up, while the loop rails and
* FEEDBACK stands far above IN. Its gate follows FEEDBACK through 0.1 us, so
* a short overload leaves it off, and the excess charge leaves through the
* tube's termination instead of returning later from the coupling capacitor.
* Fingers of 40 um, to fit beside the feedback network; the delay resistor is
* folded in five (b=4), its l giving the straight 200 um bar's length.
Xclamp        VDDA  clamp_gate  IN  VSS  sg13_hv_nmos  w=320u  l=0.5u  ng=8   ad=60.8p  as=72.8p  pd=323.04u  ps=403.64u
Xclamp_delay  FEEDBACK  clamp_gate  VSS  rppd  w=1u  l=38.985u  b=4
Xclamp_hold   clamp_gate  VSS  cap_cmim  w=37u  l=37u

* output limiter
* A replica stack of the input device and the follower at 20 uA sits a
* little above OUT's rest level and tracks it over corners. The limiter caps
* OUT's swing, so that the loop takes, and the coupling gives back, only a
* few full scales of an overload. The drain resistor keeps the operating
* point converging at every corner.
Xlimit_source       limit_reference  pgate  limit_source  VDDA  sg13_hv_pmos  w=16u  l=1u  ng=2  ad=3.04p  as=5.44p  pd=16.76u  ps=33.36u
Xlimit_degeneration VDDA  limit_source  VSS  rppd  w=1u  l=58u  b=0
Xlimit_follower     limit_reference  limit_reference  limit_middle  VSS  sg13_hv_nmos  w=2u   l=0.45u  ng=1  ad=0.68p  as=0.68p  pd=4.68u   ps=4.68u
Xlimit_input        limit_middle     limit_middle     VSS           VSS  sg13_hv_nmos  w=12u  l=0.45u  ng=2  ad=2.28p  as=4.08p  pd=12.76u  ps=25.36u
Xlimit_decoupling   limit_reference  VSS  cap_cmim  w=20u  l=20u
Xlimit_drain        limit_drain  VSS  VSS  rppd  w=4u  l=15u  b=0
Xlimit              limit_drain  limit_reference  OUT  OUT  sg13_hv_pmos  w=40u  l=0.5u  ng=4  ad=7.6p  as=10.6p  pd=41.52u  ps=62.12u

.ends preamp
