# Medrik amplifier-shaper-discriminator

## 1. Description

Medrik is one readout channel for a drift tube in IHP SG13G2. A charge-sensitive preamplifier and a
matched dummy drive a pole-zero stage (DA2) and a series-RC bipolar shaper (DA3), which give about
10 mV/fC of differential peak for the tube's negative charge. DA4 subtracts a threshold set on two
pins and adds the offset of a 6-bit trim DAC, and a latch-free comparator with hysteresis set by a pin
current fires on the pulse. At power-up a successive-approximation search (sar_trim) sets the trim code
so that the discriminator's offset is nulled with the input quiet. The analog blocks use sg13_hv devices
on VDDA; the trim logic runs on VDDD.

## 2. Block diagram

```
 tube --470p--> IN  [preamp]--PA--+                                          THP THN  IHYS
                                  +--[DA2 pole-zero]--[DA3 CR shaper]--SH--[DA4 + trim DAC]--[disc]--COMP
 INB --470p--> [preamp dummy]-PD--+                                              ^                   |
                                                    TRIM[5:0], CAL <--[lvlup]----+---- [sar_trim] <--+  CLK RSTN
```

## 3. Pins

The macro's pins are listed below. TRIM[5:0] and CAL run between sar_trim and the analog channel
inside the macro.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0-3.6 V | analog supply |
| VDDD | supply | 1.08-1.32 V | logic supply and comparator output stage |
| VSS | supply | 0 V | ground and substrate |
| IN | input | analog | tube signal, through the 470 pF coupling capacitor |
| INB | input | analog | dummy input, through an equal coupling capacitor into the tube's capacitance |
| IBIAS | input | analog | 20 uA bias current into the pin |
| THP, THN | input | analog | threshold, THP - THN > 0 is a positive threshold, common mode VDDA/2 |
| IHYS | input | analog | hysteresis current into the pin; 0 turns hysteresis off |
| COMP | output | VDDD | high while the shaped pulse exceeds the threshold |
| CLK | input | VDDD | 10 MHz clock of the trim search |
| RSTN | input | VDDD | active-low reset; its release starts the trim search |
| DONE | output | VDDD | high once the trim code is frozen |

## 4. Operating conditions

The channel is specified over the ranges below. The corners of verification are listed in section 8.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| IBIAS | | 20 | | uA |
| CLK frequency | | 10 | | MHz |
| Tube network at IN | | 10 pF, 380 ohm termination, 470 pF coupling | | |

## 5. Reset, calibration and the threshold pins

RSTN must be held low for at least 10 us after both supplies are valid. The bias lines, the
preamplifiers' inputs and the common-mode loops settle within that time (start-up figure in section 6),
and the trim search decides on the comparator's output, so a search that starts earlier can keep a wrong
code until the next reset. Every testbench that releases RSTN does so exactly 10 us after the supplies
reach their final value.

While RSTN is low the trim code is 100000, CAL is low and DONE is low, so the discriminator works with
the untrimmed offset. Reset is asserted asynchronously and released through two flip-flops. CAL rises
on the first clock edge after the release. With CAL high the threshold pins are disconnected from DA4
and its threshold inputs are held at VCM, DA3's inputs are shorted, the comparator's hysteresis is off
and a half-LSB unit of the DAC is switched in, so the kept code rounds rather than truncates. After 8
cycles of settling the search tries the six bits from the MSB down, two cycles a bit, and keeps a bit
while COMP stays low with it set. DONE rises and CAL falls 23 cycles (2.3 us) after the release, and
TRIM stays frozen until the next reset. The residual offset of section 6 holds at the temperature of
calibration. A later change of temperature moves the offset, by more than 0.3 fC for some mismatch
samples across the full range, so a reset recalibrates the channel after the temperature has changed.

The threshold is applied as a differential voltage on THP and THN about VDDA/2, about 10 mV for each fC at
the typical sensitivity. It may stay on the pins through calibration. The hysteresis grows with the
current into IHYS (figures in section 6); hysteresis is off while CAL is high whatever IHYS is.

## 6. Electrical characteristics

Each row of the specification and each row of the project's own configuration is given with its
limit and its smallest, typical (tt) and largest value over the four corners of section 8.1. All
figures come from one CI run of this revision (`bash .ci/run` on a clean clone, 24 December 2026,
`signoff run` of signoff/medrik.toml, core.toml and preamp.toml, SIGNOFF PASS for all three, nothing
pending), with the DA2-DA3 core and the preamp with its dummy from their extracted layouts and every
other block from its schematic netlist; the bench that gives each figure is named.
ENC and the decision noise are estimates from .noise: ngspice has no periodic noise analysis.

| Parameter | Limit | Min | Typ | Max | Bench |
|---|---|---|---|---|---|
| Sensitivity, differential peak at DA3 | 8.8-13.2 mV/fC | 9.30 (ss_hot) | 10.37 | 11.33 (ff_cold) | pulse |
| Nonlinearity, 10 to 80 fC | 2% FS (stretch 1%) | 0.13% | 0.13% | 0.23% (ff_cold) | pulse |
| Peaking time | 12-22 ns | 12.53 ns (ff_cold) | 14.34-14.35 ns | 16.40 ns (ss_hot) | pulse |
| ENC, estimate from .noise | 1.2 fC (stretch 0.8) | 0.67 fC (ff_cold) | 0.78 fC | 0.92 fC (ss_hot) | noise |
| Bias lines' share of the output noise | 10% at ss_hot | 3.4% (ss_cold) | 4.2% | 4.8% (ss_hot) | noise |
| Decision noise with CAL high, estimate from .noise | reported | 0.049 fC (ff_cold) | 0.057 fC | 0.070 fC (ss_hot) | noise |
| Recovery after the ion tail, from 500 ns | 2% of peak | 1.90% | 1.90% | 1.98% (ff_cold) | recovery |
| Residual offset after calibration | 0.3 fC | 0.0010 fC (ff_cold) | 0.0014 fC | 0.0024 fC (ss_cold) | calib |
| Residual offset, 10 mismatch seeds a corner | 0.3 fC | 0.0007 fC | | 0.127 fC (ff_cold, seed 8) | calib |
| Calibration cycles from the release of RSTN to DONE | 64 | 22.51 | 22.51 | 22.51 | calib |
| Offset before trim, nominal | reported | 0.043 fC (ff_cold) | 0.054 fC | 0.071 fC (ss_cold) | calib |
| Offset before trim, 10 mismatch seeds a corner | reported | -2.50 fC (ff_cold) | | 1.69 fC (ss_cold) | calib |
| Trim step | 0.2375-0.2625 fC at tt, 0.20-0.30 fC | 0.231 fC (ss_cold) | 0.253 fC | 0.258 fC (ss_hot) | trim |
| Trim range, code 0 against code 32 | -8 fC at tt, -6.4 fC | -8.26 fC (ss_hot) | -8.09 fC | -7.40 fC (ss_cold) | trim |
| Trim range, code 63 against code 32 | 7.75 fC at tt, 6.4 fC | 7.18 fC (ss_cold) | 7.84 fC | 8.01 fC (ss_hot) | trim |
| Shift of the offset between CAL high and low, at 60 mV at DA3's inputs | 0.05 fC | 0.006 fC (ss_hot) | 0.020 fC | 0.029 fC (ff_cold) | trim |
| Hysteresis at IHYS 1 uA | at least 0.05 fC | 0.135 fC (ff_cold) | 0.188 fC | 0.271 fC (ss_hot) | trim |
| Hysteresis at IHYS 2 uA | | 0.324 fC (ff_cold) | 0.451 fC | 0.653 fC (ss_hot) | trim |
| Hysteresis growth, 2 uA against 1 uA | at least 1.5 | 2.40 | 2.40 | 2.43 (ss_cold) | trim |
| Threshold pins: pulses of 0.95 and 1.05 times THP - THN over the sensitivity stay quiet and fire once, at 0.1, 0.2 and 0.45 V | 1 | 1 | 1 | 1 | threshold |
| COMP pulses for -800 fC, and for 30 fC 1 us later | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 | overload |
| Largest charge with one COMP pulse and a clean follower, at a 10 fC threshold (110 mV) and IHYS 2 uA | 800 fC | 12800 fC | 12800 fC | 12800 fC | overload |
| Largest drain-source voltage of the preamp's devices over the overload ladder | 4.5 V | 3.41 V (ss_cold) | 3.71 V | 3.96 V (ff_cold) | overload |
| Largest gate-source voltage of the preamp's devices over the overload ladder | 3.6 V | 2.92 V (ss_hot) | 3.21 V | 3.46 V (ff_cold) | overload |
| Smallest saturation margin, tails and CMFB devices | 0.15 V | 0.173 V (ss_hot) | 0.189 V | 0.189 V | margins |
| Preamp loops' phase margin (loop, booster, both preamps) | 45 deg | 51.2 deg (ss_cold) | 57.7 deg | | loops |
| Common-mode loops' phase margin (DA2, DA3, DA4) | 45 deg | 55.4 deg (ss_cold) | 62.5 deg | | loops |
| DAC-current loop's phase margin | 45 deg | 71.9 deg (ss_cold) | 73.4 deg | 74.3 deg (ff_cold) | loops |
| Start-up settling from the supply ramp | 10 us | 3.57 us (ff_cold) | 3.98 us | 4.56 us (ss_hot) | startup |
| Supply current, VDDA plus VDDD, at rest after calibration | 7 mA at tt | | 5.36 mA | | supply |
| Whole channel works: calibration, then one COMP pulse at 30 fC and none at 3 fC or quiet | 1 | 1 | 1 | 1 | channel |
| Capacitance difference of the core's partner nets, over the larger of 2 fF and 2% | at most 1 | | 0.20 (0.40 fF) | | symmetry |
| Capacitance difference of the preamp's and the dummy's nets, over the larger of 2 fF and 2% | at most 1 | | 0.062 (0.14 fF) | | symmetry |
| Drawn core's size and area | | | 129.7 x 369.9 um, 47976 um2 | | core.toml |
| Drawn preamp's size and area, the preamp and its dummy | | | 175.2 x 251.2 um, 44023 um2 | | preamp.toml |
| Farthest N+Activ from a substrate tie, drawn core | 20 um (LU.b) | | 19.00 um | | make layout |
| Farthest N+Activ from a substrate tie, drawn preamp | 20 um (LU.b) | | 18.83 um | | make layout |
| Model sensitivity against the transistors, magnitude | 5% | 0.08% (ff_cold) | 0.22% | 0.43% (ss_hot) | model |
| Model's fitted preamp feedback resistance (project row, tt) | 0.39-0.47 Mohm | | 0.427 Mohm | | model |

The residual offset is a magnitude; its signed value spans -0.127 to +0.106 fC over the 40 seeds. The
typical peaking time is the range over the four charges. The loops print one phase margin for each
loop; the table gives the smallest over the loops of a row. In the overload bench the ladder of
charges runs to 25.6 pC, which gives one COMP pulse at every corner but no pulse for the 30 fC that
follows it. At a 5 fC threshold, 12.8 pC gives a second COMP pulse (about 330 ns after the first at
tt; the overload deck with a 5 fC threshold, run by hand at tt, ss_hot and ff_cold), while 800 fC and
3.2 pC give one at tt. The model rows compare the Verilog-A channel (model/medrik_channel.va), with
its parameters fitted at the same corner from block simulations, against the transistors on the pulse
stimulus (section 6.2), in the same CI run; the model is always slightly above the transistors (signed
+0.08% at ff_cold to +0.43% at ss_hot). The drawn core and the drawn preamp are each signed off on
their own by `signoff run signoff/core.toml` and `signoff/preamp.toml` (DRC, LVS, extraction and the
sensitivity at the four corners with that cell alone drawn: 9.28-11.31 and 9.53-11.60 mV/fC; same CI
run). signoff's DRC runs the kit's KLayout deck, whose LU.b flags an N+Activ region only when no part
of it lies within 20 um of a substrate tie; `make layout` judges each part (medrik/latchup.py, by
Euclidean distance, to 0.01 um and erring high) and fails beyond 20 um. The core has a tie along
the row gap of each input centroid; the preamp has ties in its input row, at its left end and in two
wider gaps placed alike about its centre, and one beside the power-up clamp.

### 6.1 Trim logic

The trim logic's rows come from the `logic` and `flow` benches of the same configuration; no analog
corner bears on them, so they are judged once. The logic figures come from the RTL under Icarus
(tb/sar_trim_tb.sv, tb/sar_trim_reset_tb.sv). The flow figures come from the routed block of the
kit's stock OpenROAD flow (flow/run.sh, flow/config.mk) on the kit's 1.2 V standard cells, timed on
its extracted parasitics at the slow and fast library corners, each alone, with a 5% on-chip-variation
derate (early 0.95, late 1.05) at both.

| Parameter | Limit | Value | Bench |
|---|---|---|---|
| Failures of the self-checking bench (272 cases: offsets at n LSB +-0.45 LSB over the range in both orders, range ends and beyond, resets mid-search) | 0 | 0 | logic |
| Unknown outputs from the first clock edge after a reset assertion (5 assertions) | 0 | 0 | logic |
| Routing and antenna violations after the flow | 0 | 0 | flow |
| Worst setup slack at 10 MHz, slow and fast | at least 0 ns | 77.88 ns (slow) | flow |
| Worst hold slack, slow and fast | at least 0 ns | 0.107 ns (fast) | flow |
| Derate applied in the flow's timing | at least 5% | 5% | flow |
| Cells after synthesis, flip-flops among them | | 66, 15 | flow |
| Cell area | | 1248 um2 | flow |

The search holds DONE low for exactly 23 clock edges after the release of RSTN in the logic bench,
the count the transistor-level calib bench also reads (22.5 cycles from the release's midpoint).
The hold slack of the fast corner is the margin the flow was asked to repair to (0.1 ns).

### 6.2 Channel model

model/medrik_channel.va is the channel as its equations, for records too long for transistors (the
sweeps of section 7.1). It is continuous-time Verilog-A (ddt on internal nodes, smooth limits, no
events), compiled by OpenVAF (`make model`), and model/medrik_channel.sp wraps it in a subcircuit with
the pins of cells/channel.sp, so a bench takes either. Its parts, from the input on:

- Tube coupling and preamp: an open-loop gain a0 / ((1 + s/wa)(1 + s/wb)) around the feedback, which
  is Rf as a T section about its own capacitance crf, with cf across it; cin loads IN; the power-up
  clamp's gate capacitance ccl couples IN to a node that follows the output through tcl.
- DA2 with the RC section into DA3's input: g2 (1 + s tz)/(1 + s tp), the network's slow pole-zero
  pair, times (1 + s c1 + s^2 c2)/((1 + s b1 + s^2 b2)(1 + s tx)), DA2's fast response as loaded.
- DA3: g3 (r3 + s t3)/((1 + s t3)(1 + s t3o)), the CR high-pass with its small DC leak r3 and the
  output pole, with a lead-lag (1 + s t3z)/(1 + s t3p) at the output, and a limit at the differential
  swing that each side's tail current allows, 2 (VDDA - vcm).
- Each of the three: its gain against its own output amplitude, y = G x (1 + k y) (kpa, k2, k3).
- DA4: g4 / (1 + s t4) on the shaper's output less the threshold, gth (THP - THN), and the trim
  offset, (code - 32) lsb plus lcal with CAL high; CAL holds the threshold at zero, as DA4's switches do.
- Comparator: a state with decision slope gcomp and time tcomp, hysteresis rhys I(IHYS) referred to
  DA3's output, off while CAL is high, as the comparator's own switch turns it off.

The `model` bench fits every parameter at the corner of its run, from block simulations of the
transistor channel through the corner's models and netlist (core and preamp extracted), and then
compares the model with the transistors on the pulse stimulus. An AC run of the channel with a current
into the tube node reads each block at its own ports, driven by the block before it and loaded by the
one after: the preamp on its transimpedance and input impedance together (0.1-60 MHz,
Levenberg-Marquardt from linear first estimates), DA2 from its inputs to DA3's inputs and DA3 from its
inputs to its outputs (rational fits, 10 kHz-60 MHz and 10 kHz-100 MHz), DA4 to 100 MHz. Operating
points of the same deck give the preamp's input level, the shaper's common mode, the trim step (codes
16 and 48), CAL's offset and the threshold pins' gain; a 10 fC and an 80 fC current pulse give each
block's gain against amplitude; a ramp through the comparator alone gives the hysteresis at 2 uA. A
block whose fit leaves more than 5% anywhere in its band stops the bench. gcomp, tcomp and the pins'
loads are set in the file and not fitted, and the output limit is an operating-point estimate, not a
large-signal fit: the model is not meant for overload.

The fitted parameters and the agreement at the four corners, from the model bench of the CI run of
section 6; the agreement's nonlinearity is measured on that run's four model and transistor pulses
the way the pulse bench measures it:

| Quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Preamp a0, fa, fb | 1.40e5, 68 kHz, 207 MHz | 1.12e5, 71 kHz, 188 MHz | 1.50e5, 70 kHz, 221 MHz | 1.46e5, 76 kHz, 226 MHz |
| Preamp rf, cf, cin | 427 k, 371 fF, 8.5 pF | 482 k, 403 fF, 6.9 pF | 466 k, 408 fF, 7.4 pF | 379 k, 337 fF, 10.2 pF |
| Preamp crf, ccl, tcl | 58 fF, 68 fF, 122 ns | 56 fF, 64 fF, 148 ns | 51 fF, 66 fF, 148 ns | 61 fF, 72 fF, 98 ns |
| DA2 g2, tz, tp | 1.53, 434 ns, 270 ns | 1.47, 515 ns, 320 ns | 1.52, 516 ns, 319 ns | 1.59, 347 ns, 217 ns |
| DA2 fast: b1, b2, tx | 14.6 ns, 141 ns^2, 1.59 ns | 17.1 ns, 184 ns^2, 1.92 ns | 16.5 ns, 177 ns^2, 1.76 ns | 12.4 ns, 105 ns^2, 1.35 ns |
| DA3 g3, t3, t3o (no lead-lag: t3z = t3p = 0) | 6.72, 7.13 ns, 2.26 ns | 6.65, 8.66 ns, 2.70 ns | 6.87, 8.30 ns, 2.51 ns | 6.67, 5.86 ns, 1.90 ns |
| DA4 g4, t4 | 2.71, 1.22 ns | 2.66, 1.32 ns | 2.77, 1.27 ns | 2.73, 1.12 ns |
| Trim step lsb, CAL offset lcal (at DA3's output) | 2.64 mV, -1.32 mV | 2.43 mV, -1.22 mV | 2.34 mV, -1.17 mV | 2.87 mV, -1.43 mV |
| Hysteresis rhys (at DA3's output an ampere of IHYS) | 1290 V/A | 1632 V/A | 1450 V/A | 1040 V/A |
| Gain against amplitude kpa, k2, k3 (1/V) | -0.024, -0.004, -0.004 | -0.051, 0.010, -0.004 | -0.051, 0.011, -0.003 | -0.026, -0.006, -0.004 |
| Largest fit error: preamp, DA2, DA3, DA4 | 1.7, 0.5, 0.35, 1.2% | 1.1, 0.7, 0.7, 1.0% | 0.9, 0.7, 0.14, 0.9% | 2.0, 0.3, 0.21, 1.4% |
| Sensitivity, model and transistors (mV/fC) | 10.39, 10.37 | 9.35, 9.30 | 10.06, 10.04 | 11.34, 11.33 |
| Peaking time at 30 fC, model and transistors (ns) | 14.26, 14.35 | 16.26, 16.37 | 15.71, 15.74 | 12.49, 12.56 |
| Nonlinearity over the four charges, model and transistors | 0.06, 0.13% | 0.09, 0.17% | 0.17, 0.21% | 0.09, 0.23% |

The fitted trim step agrees with the trim bench's within 1.2% at every corner (0.253 fC a code at tt
is 2.62 mV at 10.37 mV/fC, against 2.64 mV), and CAL's unit is half a step against the code's
direction, as the trim logic's bench models it. The model's hysteresis is fitted on the comparator
alone, its inputs driven through 1 kohm; its full width at 2 uA, 2 rhys I over the sensitivity, is
0.498 fC at tt, against 0.451 fC that the trim bench measures through the whole channel (section 6):
the model's comparator holds about 10% more hysteresis than the channel (7-13% over the corners).

## 7. Main curves

The plots below are drawn by committed scripts from runs named in each title: doc/plots/make_plots.py
(pulse, recovery and noise benches of the CI run of section 6, core and preamp extracted), `make
layout-plot` (the core's GDS), `make flow-plot` (the routed trim logic) and `make sweeps` (the model
sweeps of section 7.1).

The shaper's differential output for the four charges of the pulse bench at tt:

![Pulse shapes at tt](plots/pulse_tt.png)

The shaper's output after the ion tail at the four corners, in % of its peak:

![Recovery after the ion tail](plots/recovery.png)

The output noise density at DA3 from .noise at the four corners (an estimate, as in section 6):

![Noise spectrum at DA3](plots/noise_da3.png)

The drawn DA2-DA3 core (size and area in section 6):

![Core layout](plots/core_layout.png)

The trim logic after the stock flow, 100 x 100 um of core:

![Routed sar_trim](plots/sar_trim_layout.png)

### 7.1 Model sweeps

The channel model (section 6.2), its parameters fitted at each corner in the same run, carries the
records too long for the transistors. Each sweep is a make target (`make linearity`, `make peaking`,
`make recovery_t0`, `make threshold_scan`, or `make sweeps` for all) that runs its command bench of
benches/sweeps.toml at the four corners and writes a generated table in doc/sweeps/ and a plot in
doc/plots/. The figures below and the plots come from the model, from the runs of 22 December 2026
that doc/sweeps/*.md name (none missed), on the revision before DA4, the preamp and the trim DAC were
changed (model fitted with the core extracted and the preamp from its schematic).

| Sweep | Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Linearity, 50 charges from 2 to 100 fC | sensitivity, fit 10-80 fC (mV/fC) | 10.10 | 9.08 | 9.84 | 11.01 | 8.8-13.2 |
| | nonlinearity, 10-80 fC (% FS) | 0.29 | 0.26 | 0.33 | 0.29 | 2 |
| | nonlinearity, 2-100 fC (% FS) | 0.45 | 0.40 | 0.52 | 0.46 | none |
| Peaking time against charge, same charges | shortest and longest (ns) | 14.90-14.99 | 16.97-17.12 | 16.36-16.55 | 13.06-13.12 | 12-22 |
| Recovery against the ion tail's t0, from 500 ns | t0 = 5 ns (% of peak) | 1.36 | 1.58 | 1.48 | 1.22 | none |
| | t0 = 10 ns (% of peak) | 1.83 | 1.94 | 1.89 | 1.92 | 2 |
| | t0 = 20 ns (% of peak) | 3.18 | 3.35 | 3.32 | 3.22 | none |
| Threshold scan, 100 pulses a threshold | 50% point at 10 fC (fC) | 9.81 | 9.89 | 9.82 | 9.74 | none |
| | width 16-84% at 10 fC (fC) | 1.61 | 1.89 | 1.52 | 1.32 | none |
| | 50% point at 30 fC (fC) | 29.73 | 29.96 | 29.71 | 29.41 | none |
| | width 16-84% at 30 fC (fC) | 1.77 | 2.10 | 1.67 | 1.58 | none |

The model's nonlinearity over 10-80 fC (0.26-0.33%) is close to that revision's transistors on the
pulse bench (0.23-0.38%), since each block's gain against amplitude is fitted; beyond 80 fC the
deviation grows to about 1% FS at 100 fC. The model's recovery at t0 = 10 ns, 1.83-1.94%, lies within
0.05% of that revision's recovery bench on transistors (1.86-1.95%). An ion tail of t0 = 20 ns with
the same 80 fC in its first 20 ns carries more charge after 20 ns, and leaves 3.2-3.4% of the peak
after 500 ns; the specification's limit is set at t0 = 10 ns only. The threshold scan's noise is the
ENC of the noise bench at each corner (an estimate from .noise), applied as a Gaussian offset of the
threshold at each pulse, that is noise sampled at the peak; its widths, about twice the ENC, follow
from it, and its 50% points, 0.1-0.6 fC below the charge, from the line's intercept (the sensitivity
is the slope over 10-80 fC, and the gain at 10 and 30 fC is slightly below it).

The deviation from the 10-80 fC line against the injected charge (the charge is measured, so the
cap corners' 50 fF moves the range):

![Model linearity](plots/model_linearity.png)

Peaking time against charge:

![Model peaking time](plots/model_peaking.png)

Recovery against the ion tail's t0:

![Model recovery against t0](plots/model_recovery_t0.png)

Efficiency against threshold at 10 and 30 fC:

![Model threshold scan](plots/model_threshold_scan.png)

## 8. Verification

### 8.1 Corners

Every row of section 6 is judged by `signoff run signoff/medrik.toml` at the four corners below,
which are locked in signoff/medrik.limits.toml; the drawn cells' rows by signoff/core.toml and
signoff/preamp.toml at the same corners. Passives are the kit's resistor and capacitor corners.

| Corner | MOS | VDDA | VDDD | Temperature | Passives |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_hot | slow | 3.0 V | 1.08 V | 85 C | wcs |
| ss_cold | slow | 3.0 V | 1.08 V | -20 C | wcs |
| ff_cold | fast | 3.6 V | 1.32 V | -20 C | bcs |

The DA2-DA3 core and, like it, the preamp with its dummy (sizes in section 6) are simulated from their
extracted layouts (capacitance, `parasitics = "c"`); the other blocks from their schematic netlists
with junction areas and estimated wire loads. Mismatch is simulated in the calib bench only, with 10
fixed seeds at each of the four corners (rows residual_offset_mismatch and
offset_before_trim_mismatch).

### 8.2 Crossings

The crossings of process, supply, temperature and passives that the operating ranges allow, outside
the four corners, were run with `make crossings` (benches/crossings.toml: the pulse, recovery,
margins, loops and trim benches, core extracted, the configuration of that day's CI run, 22 December
2026). The table comes from the revision before DA4, the preamp and the trim DAC were changed, with
the preamp from its schematic. No row of the configuration holds them, since a row's `at` can move
supply and temperature but not the MOS or passive corner; the run is repeated by hand after a change
of the shaping or the bias. Every row that these benches measure was met at all six, except the three
rows held at tt alone (trim_lsb_typical, trim_range_low_typical, trim_range_high_typical), which
`signoff sim` also judges at the crossings, where they do not apply, and for which `make crossings`
exits non-zero.

| Crossing | MOS | VDDA | Temp. | Passives | Sensitivity (mV/fC) | Nonlin. (% FS) | Peaking (ns) | Recovery (%) | Smallest margin (V) | Phase margins preamp / CMFB / DAC (deg) | LSB (fC) | Range (fC) | CAL shift (fC) | Hysteresis 1 / 2 uA (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_typ | ss | 3.0 V | -20 C | typical | 10.22 | 0.31 | 14.34-14.59 | 1.86 | 0.173 | 59.6 / 54.0 / 72.3 | 0.229 | -7.32 to 7.09 | 0.024 | 0.123 / 0.311 |
| ff_hot_low | ff | 3.0 V | 85 C | typical | 9.41 | 0.27 | 15.40-15.72 | 1.85 | 0.171 | 67.1 / 62.4 / 72.7 | 0.268 | -8.59 to 8.32 | 0.014 | 0.164 / 0.401 |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs | 9.51 | 0.22 | 17.07-17.42 | 1.98 | 0.184 | 63.2 / 65.8 / 74.0 | 0.290 | -9.29 to 9.00 | 0.008 | 0.136 / 0.344 |
| ss_cold_bcs | ss | 3.0 V | -20 C | bcs | 10.64 | 0.35 | 12.67-12.89 | 1.90 | 0.166 | 64.2 / 54.5 / 72.6 | 0.225 | -7.21 to 6.99 | 0.029 | 0.113 / 0.282 |
| sf_typ | sf | 3.3 V | 27 C | typical | 10.12 | 0.28 | 14.61-14.86 | 1.85 | 0.184 | 61.2 / 60.8 / 73.8 | 0.256 | -8.19 to 7.93 | 0.021 | 0.121 / 0.307 |
| fs_typ | fs | 3.3 V | 27 C | typical | 10.10 | 0.27 | 14.81-15.07 | 1.87 | 0.193 | 63.2 / 61.5 / 73.0 | 0.253 | -8.09 to 7.84 | 0.020 | 0.117 / 0.298 |

Limits, for reading the table: sensitivity 8.8-13.2 mV/fC, nonlinearity 2% FS, peaking 12-22 ns,
recovery 2% of peak, margin 0.15 V, phase margins 45 deg, LSB 0.20-0.30 fC, range beyond +-6.4 fC, CAL
shift 0.05 fC, hysteresis at least 0.05 fC and growing 1.5 times from 1 to 2 uA. The first crossings
run failed at fs (operating point) and stopped in the trim bench at ss_cold_typ; both were mended in
the simulation, not in the circuit: the DC path for the extraction's floating nets and gear
integration in the trim bench (doc/failures.md, entries 21 and 42). Recovery at ff_hot_wcs, 1.98%, was
the closest of those runs to its limit.

### 8.3 Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project; the check named must then
fail. Each is entered as `[[fault]]` in its configuration.

| Fault | Patch | Configuration | Must fail |
|---|---|---|---|
| The trim DAC's reference resistor drawn twice its length: half the unit current, 0.127 fC a code | tests/faults/dac_resistor_length.patch | signoff/medrik.toml | row trim_lsb_typical |
| The drain connections of two units in the DA2 input pair's common-centroid swapped in the layout | tests/faults/crossed_input_drains.patch | signoff/core.toml | LVS |
| The trim search's keep rule inverted (a trial bit kept while COMP is high) | tests/faults/keep_rule_inverted.patch | signoff/medrik.toml | row logic_bench (269 of 272 cases fail, logic bench on a patched copy) |
| The preamp's feedback resistor drawn at half its length | tests/faults/feedback_resistor_length.patch | signoff/medrik.toml | row model_preamp_rf: the model's fitted Rf falls from 0.427 to 0.216 Mohm at tt (model bench on a patched copy), while the channel's sensitivity moves by only 3.7%, to 9.99 mV/fC, inside its limits |
| The substrate tie along the row gap of the core's input centroids left out | tests/faults/no_gap_tie.patch | tests/test_latchup.py | the layout build's LU.b check: 4 parts of DA3's centroid beyond 20 um |

The last patch is applied by its test, not by `signoff run`: the check it must fail is the layout
build's own.

### 8.4 Not yet verified

signoff/pending lists what is not met or not built. The noise figures are estimates from .noise
(ngspice has no periodic noise analysis, and its devices are silent in transient); the model has no
noise, and the threshold scan adds the noise bench's ENC as an offset at the peak. The model is not
fitted for overload (its output limit is an operating-point estimate) and holds about 10% more
hysteresis than the channel (section 6.2). Antenna rules are not run on the core or the preamp. The
flow's timing is the bench's own OpenSTA sessions on the routed block; signoff's own timing of a
digital block is not run, since the logic has no configuration of kind block.
