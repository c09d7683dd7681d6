* ----------------------------------------------------------------------------
* cells/preamp.sp   charge-sensitive preamplifier with power-up clamp
* ----------------------------------------------------------------------------
.subckt preamp IN OUT IB VDDA VSS

* amplifier: input device, regulated cascode, cascoded load, follower

* input device, 4800/0.45 at 1 mA, gm about 24 mS
* Split in ten instances because the kit's model lumps a fixed gate and well
* resistance into each instance; one 4800 um instance reads 1.1 nV/rtHz.
Xinput1   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput2   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput3   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput4   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput5   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput6   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput7   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput8   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput9   drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u
Xinput10  drain  IN  VSS  VSS  sg13_hv_nmos  w=480u  l=0.45u  ng=24  ad=91.2p  as=97.2p  pd=489.1u  ps=529.7u

* bleed, 0.7 mA straight into the input drain
* Most of the input current bypasses the cascode, so the devices on OUT stay
* small; OUT's capacitance over gm sets Zin.
Xbleed               drain  pgate  bleed_source  VDDA  sg13_hv_pmos  w=560u  l=1u  ng=28  ad=106.4p  as=112.4p  pd=570.6u  ps=611.2u
Xbleed_degeneration  VDDA   bleed_source  VSS  rppd  w=6u  l=9.72u  b=0

* regulated cascode, 0.3 mA, boost at 40 uA
* The boost amplifier holds the input drain at one VGS and lifts the output
* resistance at OUT to several Mohm, so that Zin stays low down to 1 MHz.
Xcascode     OUT       ncascode  drain         VSS   sg13_hv_nmos  w=120u  l=0.45u  ng=6  ad=22.8p  as=28.8p  pd=122.3u  ps=162.9u
Xboost       ncascode  drain     VSS           VSS   sg13_hv_nmos  w=16u   l=1u     ng=2  ad=3.04p  as=5.44p  pd=16.76u  ps=33.36u
Xboost_load  ncascode  pgate     boost_source  VDDA  sg13_hv_pmos  w=32u   l=1u     ng=2  ad=6.08p  as=10.88p  pd=32.76u  ps=65.36u
Xboost_degeneration  VDDA  boost_source  VSS  rppd  w=1u  l=28.9u  b=0
Xboost_compensation  ncascode  VSS  cap_cmim  w=25.8u  l=25.8u

* cascoded load, 0.3 mA, 0.3 V of rppd degeneration against its noise
Xload_degeneration  VDDA  load_source  VSS  rppd  w=2u  l=7.5u  b=0
Xload          load_middle  pgate     load_source  VDDA  sg13_hv_pmos  w=240u  l=1u    ng=12  ad=45.6p   as=51.6p   pd=244.6u  ps=285.2u
Xload_cascode  OUT          pcascode  load_middle  VDDA  sg13_hv_pmos  w=76u   l=0.4u  ng=4   ad=14.44p  as=20.14p  pd=77.52u  ps=116.1u

* follower, 0.13 mA, wide for a pole near 1 GHz; FEEDBACK sits one VGS below OUT
Xfollower       VDDA      OUT  FEEDBACK  VSS  sg13_hv_nmos  w=100u  l=0.45u  ng=4  ad=19p    as=26.5p   pd=101.5u  ps=152.1u
Xfollower_sink  FEEDBACK  IB   VSS       VSS  sg13_hv_nmos  w=52u   l=2u     ng=4  ad=9.88p  as=13.78p  pd=53.52u  ps=80.12u

* bias from the 10 uA at IB
Xbias_diode  IB  IB  VSS  VSS  sg13_hv_nmos  w=4u  l=2u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* PMOS gate, 20 uA reference with the load's degeneration
Xpgate_sink          pgate  IB     VSS           VSS   sg13_hv_nmos  w=8u   l=2u  ng=1  ad=2.72p  as=2.72p  pd=16.68u  ps=16.68u
Xpgate_diode         pgate  pgate  pgate_source  VDDA  sg13_hv_pmos  w=16u  l=1u  ng=2  ad=3.04p  as=5.44p  pd=16.76u  ps=33.36u
Xpgate_degeneration  VDDA   pgate_source  VSS  rppd  w=1u  l=58u  b=0
Xpgate_decoupling    pgate  VDDA  cap_cmim  w=26u  l=26u

* PMOS cascode gate, 0.7 V of rppd above a diode at the cascode's density
Xpcascode_sink        pcascode  IB        VSS              VSS   sg13_hv_nmos  w=4u    l=2u    ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
Xpcascode_diode       pcascode  pcascode  pcascode_source  VDDA  sg13_hv_pmos  w=2.5u  l=0.4u  ng=1  ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
Xpcascode_resistor    VDDA  pcascode_source  VSS  rppd  w=1u  l=271.6u  b=0
Xpcascode_decoupling  pcascode  VDDA  cap_cmim  w=26u  l=26u

* wire loads
Cw_drain        drain        VSS  25f  $ wire load, estimate
Cw_ncascode     ncascode     VSS  5f   $ wire load, estimate
Cw_load_middle  load_middle  VSS  10f  $ wire load, estimate
Cw_pgate        pgate        VSS  10f  $ wire load, estimate
Cw_pcascode     pcascode     VSS  5f   $ wire load, estimate

* feedback: Rf parallel Cf, and the power-up clamp

* Rf 440 k parallel Cf 0.43 pF, tau 189 ns
* Cf sets 2.6 mV/fC with the follower's gain of 0.89, and lowers Zin.
Xfeedback_resistor   FEEDBACK  IN  VSS  rppd  w=0.5u  l=86.0u  b=9
Xfeedback_capacitor  FEEDBACK  IN  cap_cmim  w=16.87u  l=16.87u

* power-up clamp
* It conducts only while FEEDBACK stands a threshold above IN, which happens
* when IN is far below its operating point and the loop rails. In operation
* its VGS is zero at DC and at most 0.25 V at 80 fC, far below threshold.
Xclamp  VDDA  FEEDBACK  IN  VSS  sg13_hv_nmos  w=10u  l=0.5u  ng=2  ad=1.9p  as=3.4p  pd=10.76u  ps=21.36u

Cw_feedback  feedback  VSS  15f  $ wire load, estimate
.ends preamp
