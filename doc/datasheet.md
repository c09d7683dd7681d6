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
TRIM stays frozen until the next reset.

The threshold is applied as a differential voltage on THP and THN about VDDA/2, about 10 mV for each fC at
the typical sensitivity. It may stay on the pins through calibration. The hysteresis grows with the
current into IHYS (figures in section 6); hysteresis is off while CAL is high whatever IHYS is.

## 6. Electrical characteristics

Each row of the specification and each row of the project's own configuration is given with its
limit and its smallest, typical (tt) and largest value over the four corners of section 8.1. All
figures come from one CI run (`bash .ci/run` on a clean clone of commit 987e4db,
`signoff run signoff/medrik.toml`, 22 December 2026, SIGNOFF PASS for both configurations, 26 min),
with the DA2-DA3 core from its extracted layout and every other block from its
schematic netlist; the bench that gives each figure is named. ENC and the decision noise are
estimates from .noise: ngspice has no periodic noise analysis.

| Parameter | Limit | Min | Typ | Max | Bench |
|---|---|---|---|---|---|
| Sensitivity, differential peak at DA3 | 8.8-13.2 mV/fC | 9.09 (ss_hot) | 10.12 | 11.06 (ff_cold) | pulse |
| Nonlinearity, 10 to 80 fC | 2% FS (stretch 1%) | 0.23% | 0.28% | 0.38% (ff_cold) | pulse |
| Peaking time | 12-22 ns | 12.88 ns (ff_cold) | 14.71-14.96 ns | 17.05 ns (ss_hot) | pulse |
| ENC, estimate from .noise | 1.2 fC (stretch 0.8) | 0.68 fC (ff_cold) | 0.79 fC | 0.94 fC (ss_hot) | noise |
| Bias lines' share of the output noise | 10% at ss_hot | 3.5% | 4.4% | 5.0% (ss_hot) | noise |
| Decision noise with CAL high, estimate from .noise | reported | 0.046 fC | 0.053 fC | 0.064 fC (ss_hot) | noise |
| Recovery after the ion tail, from 500 ns | 2% of peak | 1.86% | 1.86% | 1.95% (ff_cold) | recovery |
| Residual offset after calibration | 0.3 fC | 0.0023 fC (ff_cold) | 0.0026 fC | 0.0040 fC (ss_cold) | calib |
| Residual offset, 10 mismatch seeds a corner | 0.3 fC | 0.0033 fC | | 0.128 fC (ss_cold, seed 10) | calib |
| Calibration cycles from the release of RSTN to DONE | 64 | 22.51 | 22.51 | 22.52 | calib |
| Offset before trim, nominal | reported | 0.018 fC (ff_cold) | 0.022 fC | 0.029 fC (ss_cold) | calib |
| Offset before trim, 10 mismatch seeds a corner | reported | -3.23 fC | | 2.15 fC | calib |
| Trim step | 0.2375-0.2625 fC at tt, 0.20-0.30 fC | 0.232 fC (ss_cold) | 0.254 fC | 0.280 fC (ss_hot) | trim |
| Trim range, code 0 against code 32 | -8 fC at tt, -6.4 fC | -8.97 fC (ss_hot) | -8.13 fC | -7.42 fC (ss_cold) | trim |
| Trim range, code 63 against code 32 | 7.75 fC at tt, 6.4 fC | 7.19 fC (ss_cold) | 7.88 fC | 8.70 fC (ss_hot) | trim |
| Shift of the offset between CAL high and low, at 60 mV at DA3's inputs | 0.05 fC | 0.006 fC | 0.021 fC | 0.031 fC (ff_cold) | trim |
| Hysteresis at IHYS 1 uA | at least 0.05 fC | 0.078 fC (ff_cold) | 0.118 fC | 0.191 fC | trim |
| Hysteresis at IHYS 2 uA | | 0.203 fC (ff_cold) | 0.302 fC | 0.474 fC | trim |
| Hysteresis growth, 2 uA against 1 uA | at least 1.5 | 2.48 | 2.56 | 2.60 | trim |
| COMP pulses for -800 fC, and for 30 fC 1 us later | 1 and 1 | 1 and 1 | 1 and 1 | 1 and 1 | overload |
| Largest charge with one COMP pulse and a clean follower | 800 fC | 6400 fC (ff_cold) | 12800 fC | 12800 fC | overload |
| Smallest saturation margin, tails and CMFB devices | 0.15 V | 0.173 V (ss_hot) | 0.189 V | 0.189 V | margins |
| Preamp loops' phase margin (loop, booster, both preamps) | 45 deg | 55.2 deg (ss_cold) | 62.1 deg | | loops |
| Common-mode loops' phase margin (DA2, DA3, DA4) | 45 deg | 53.5 deg (ss_cold) | 61.2 deg | | loops |
| DAC-current loop's phase margin | 45 deg | 72.0 deg (ss_cold) | 73.4 deg | 74.4 deg | loops |
| Start-up settling from the supply ramp | 10 us | 3.57 us (ff_cold) | 4.00 us | 4.56 us (ss_hot) | startup |
| Supply current, VDDA plus VDDD | 7 mA at tt | | 4.43 mA | | supply |
| Whole channel works: calibration, then one COMP pulse at 30 fC and none at 3 fC or quiet | 1 | 1 | 1 | 1 | channel |
| Drawn core's area | | | 67683 um2 | | core.toml |
| Model sensitivity against the transistors, magnitude | 5% | 0.13% (tt) | 0.13% | 0.59% (ff_cold) | model |
| Model's fitted preamp feedback resistance (project row, tt) | 0.39-0.47 Mohm | | 0.430 Mohm | | model |

The residual offset is a magnitude; its signed value spans -0.110 to +0.128 fC over the 40 seeds.
The typical peaking time is the range over the four charges. The loops print one phase margin for
each loop; the table gives the smallest over the loops of a row. In the overload bench the ladder
of charges runs to 25.6 pC; at 12.8 pC ff_cold gives three COMP pulses, so its largest clean charge
is 6.4 pC. The model rows compare the Verilog-A channel (model/medrik_channel.va), with its
parameters fitted at the same corner from block simulations, against the transistors on the pulse
stimulus (section 6.2), in the same CI run; the model is always slightly below the transistors
(signed -0.13% at tt to -0.59% at ff_cold). The drawn core is signed off on its own by `signoff run signoff/core.toml` (DRC, LVS,
extraction and its sensitivity at the four corners, same CI run).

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
transistor channel through the corner's models and netlist (core extracted), and then compares the
model with the transistors on the pulse stimulus. An AC run of the channel with a current into the
tube node reads each block at its own ports, driven by the block before it and loaded by the one
after: the preamp on its transimpedance and input impedance together (0.1-60 MHz, Levenberg-Marquardt
from linear first estimates), DA2 from its inputs to DA3's inputs and DA3 from its inputs to its
outputs (rational fits, 10 kHz-60 MHz and 10 kHz-100 MHz), DA4 to 100 MHz. Operating points of the
same deck give the preamp's input level, the shaper's common mode, the trim step (codes 16 and 48),
CAL's offset and the threshold pins' gain; a 10 fC and an 80 fC current pulse give each block's gain
against amplitude; a ramp through the comparator alone gives the hysteresis at 2 uA. A block whose
fit leaves more than 5% anywhere in its band stops the bench. gcomp, tcomp and the pins' loads are
set in the file and not fitted, and the output limit is an operating-point estimate, not a
large-signal fit: the model is not meant for overload.

The fitted parameters and the agreement at the four corners, from `signoff sim signoff/medrik.toml
model` at each corner with the model and circuits of the CI run (the CI run gave the same agreement
to the last digit); the agreement's nonlinearity is measured on that run's four model and transistor
pulses the way the pulse bench measures it:

| Quantity | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Preamp a0, fa, fb | 1.39e5, 68 kHz, 236 MHz | 1.11e5, 70 kHz, 216 MHz | 1.49e5, 69 kHz, 253 MHz | 1.44e5, 75 kHz, 256 MHz |
| Preamp rf, cf, cin | 430 k, 371 fF, 9.1 pF | 485 k, 404 fF, 7.3 pF | 469 k, 408 fF, 8.0 pF | 380 k, 338 fF, 11.1 pF |
| Preamp crf, ccl, tcl | 68 fF, 72 fF, 116 ns | 68 fF, 66 fF, 137 ns | 60 fF, 68 fF, 138 ns | 69 fF, 76 fF, 95 ns |
| DA2 g2, tz, tp | 1.52, 432 ns, 267 ns | 1.45, 539 ns, 333 ns | 1.51, 527 ns, 325 ns | 1.58, 348 ns, 218 ns |
| DA2 fast: b1, b2, tx | 15.8 ns, 150 ns^2, 2.37 ns | 18.4 ns, 200 ns^2, 2.73 ns | 17.9 ns, 192 ns^2, 2.57 ns | 13.6 ns, 114 ns^2, 2.04 ns |
| DA3 g3, t3, t3o | 6.22, 7.80 ns, 3.05 ns | 6.22, 9.36 ns, 3.59 ns | 6.44, 8.97 ns, 3.38 ns | 6.06, 6.56 ns, 2.56 ns |
| DA4 g4, t4 | 4.17, 1.37 ns | 3.89, 1.57 ns | 4.25, 1.46 ns | 4.33, 1.19 ns |
| Trim step lsb, CAL offset lcal (at DA3's output) | 2.50 mV, -1.25 mV | 2.50 mV, -1.25 mV | 2.23 mV, -1.12 mV | 2.56 mV, -1.29 mV |
| Hysteresis rhys (at DA3's output an ampere of IHYS) | 847 V/A | 1132 V/A | 955 V/A | 662 V/A |
| Gain against amplitude kpa, k2, k3 (1/V) | -0.033, 0.026, 0.026 | -0.060, 0.039, 0.024 | -0.071, 0.049, 0.028 | -0.027, 0.020, 0.028 |
| Largest fit error: preamp, DA2, DA3, DA4 | 2.1, 0.7, 0.07, 1.1% | 1.5, 1.3, 0.19, 2.9% | 1.4, 1.1, 0.03, 1.5% | 2.5, 0.5, 0.03, 0.7% |
| Sensitivity, model and transistors (mV/fC) | 10.10, 10.12 | 9.06, 9.09 | 9.82, 9.85 | 11.00, 11.06 |
| Peaking time at 30 fC, model and transistors (ns) | 14.94, 14.93 | 17.01, 17.00 | 16.42, 16.31 | 13.09, 13.11 |
| Nonlinearity over the four charges, model and transistors | 0.21, 0.29% | 0.19, 0.23% | 0.24, 0.24% | 0.21, 0.38% |

The fitted trim step and CAL offset agree with the trim bench's (0.254 fC a code at tt is 2.57 mV at
10.12 mV/fC), and CAL's unit is half a step against the code's direction, as the trim logic's bench
models it. The model's hysteresis is fitted on the comparator alone, its inputs driven through
1 kohm; its full width at 2 uA, 2 rhys I over the sensitivity, is 0.335 fC at tt, against 0.302 fC
that the trim bench measures through the whole channel (section 6): the model's comparator holds
about 11% more hysteresis than the channel.

## 7. Main curves

The plots below are drawn by committed scripts from runs named in each title: doc/plots/make_plots.py
(pulse, recovery and noise benches of a sign-off run, core extracted), `make layout-plot` (the core's
GDS), `make flow-plot` (the routed trim logic) and `make sweeps` (the model sweeps of section 7.1).

The shaper's differential output for the four charges of the pulse bench at tt:

![Pulse shapes at tt](plots/pulse_tt.png)

The shaper's output after the ion tail at the four corners, in % of its peak:

![Recovery after the ion tail](plots/recovery.png)

The output noise density at DA3 from .noise at the four corners (an estimate, as in section 6):

![Noise spectrum at DA3](plots/noise_da3.png)

The drawn DA2-DA3 core, 356 x 190 um:

![Core layout](plots/core_layout.png)

The trim logic after the stock flow, 100 x 100 um of core:

![Routed sar_trim](plots/sar_trim_layout.png)

### 7.1 Model sweeps

The channel model (section 6.2), its parameters fitted at each corner in the same run, carries the
records too long for the transistors. Each sweep is a make target (`make linearity`, `make peaking`,
`make recovery_t0`, `make threshold_scan`, or `make sweeps` for all) that runs its command bench of
benches/sweeps.toml at the four corners and writes a generated table in doc/sweeps/ and a plot in
doc/plots/. The figures below come from the model, from the runs of 22 December 2026 that
doc/sweeps/*.md name (the model and fit of the CI run); none was missed.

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

The model's nonlinearity over 10-80 fC (0.26-0.33%) is close to the transistors' on the pulse bench
(0.23-0.38%), since each block's gain against amplitude is fitted; beyond 80 fC the deviation grows
to about 1% FS at 100 fC. The model's recovery at t0 = 10 ns, 1.83-1.94%, lies within 0.05% of the
recovery bench's on transistors (1.86-1.95%). An ion tail of t0 = 20 ns with the same 80 fC in its
first 20 ns carries more charge after 20 ns, and leaves 3.2-3.4% of the peak after 500 ns; the
specification's limit is set at t0 = 10 ns only. The threshold scan's noise is the ENC of the noise
bench at each corner (an estimate from .noise), applied as a Gaussian offset of the threshold at each
pulse, that is noise sampled at the peak; its widths, about twice the ENC, follow from it, and its
50% points, 0.1-0.6 fC below the charge, from the line's intercept (the sensitivity is the slope over
10-80 fC, and the gain at 10 and 30 fC is slightly below it).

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
which are locked in signoff/medrik.limits.toml. Passives are the kit's resistor and capacitor corners.

| Corner | MOS | VDDA | VDDD | Temperature | Passives |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_hot | slow | 3.0 V | 1.08 V | 85 C | wcs |
| ss_cold | slow | 3.0 V | 1.08 V | -20 C | wcs |
| ff_cold | fast | 3.6 V | 1.32 V | -20 C | bcs |

The DA2-DA3 core is simulated from its extracted layout (capacitance, `parasitics = "c"`); the other
blocks from their schematic netlists with junction areas and estimated wire loads. Mismatch is
simulated in the calib bench only, with 10 fixed seeds at each of the four corners (rows
residual_offset_mismatch and offset_before_trim_mismatch).

### 8.2 Crossings

The crossings of process, supply, temperature and passives that the operating ranges allow, outside
the four corners, were run with `make crossings` (benches/crossings.toml: the pulse, recovery,
margins, loops and trim benches, core extracted, the configuration of the CI run, 22 December 2026).
No row of the configuration holds them, since a row's `at` can move supply and temperature but not
the MOS or passive corner; the run is repeated by hand after a change of the shaping or the bias.
Every row that these benches measure is met at all six, except the three rows held at tt alone
(trim_lsb_typical, trim_range_low_typical, trim_range_high_typical), which `signoff sim` also judges
at the crossings, where they do not apply, and for which `make crossings` exits non-zero.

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
integration in the trim bench (doc/failures.md, entries 21 and 42). Recovery at ff_hot_wcs, 1.98%, is the closest of all runs to its limit.

### 8.3 Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project; the check named must then
fail. Each is entered as `[[fault]]` in its configuration.

| Fault | Patch | Configuration | Must fail |
|---|---|---|---|
| The trim DAC's reference resistor drawn twice its length: half the unit current, 0.125 fC a code | tests/faults/dac_resistor_length.patch | signoff/medrik.toml | row trim_lsb_typical |
| The drain connections of two units in the DA2 input pair's common-centroid swapped in the layout | tests/faults/crossed_input_drains.patch | signoff/core.toml | LVS |
| The trim search's keep rule inverted (a trial bit kept while COMP is high) | tests/faults/keep_rule_inverted.patch | signoff/medrik.toml | row logic_bench (269 of 272 cases fail, logic bench on a patched copy) |
| The preamp's feedback resistor drawn at half its length | tests/faults/feedback_resistor_length.patch | signoff/medrik.toml | row model_preamp_rf: the model's fitted Rf falls from 0.430 to 0.217 Mohm at tt (model bench on a patched copy), while the channel's sensitivity moves by only 3.9%, to 9.72 mV/fC, inside its limits |

### 8.4 Not yet verified

signoff/pending lists what is not met or not built. The noise figures are estimates from .noise
(ngspice has no periodic noise analysis, and its devices are silent in transient); the model has no
noise, and the threshold scan adds the noise bench's ENC as an offset at the peak. The model is not
fitted for overload (its output limit is an operating-point estimate) and holds about 11% more
hysteresis than the channel (section 6.2). Antenna rules are not run on the core. The flow's timing
is the bench's own OpenSTA sessions on the routed block; signoff's own timing of a digital block is
not run, since the logic has no configuration of kind block.
