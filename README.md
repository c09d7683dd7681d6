# Medrik

Medrik is a one-channel amplifier-shaper-discriminator macro for a drift-tube readout chip in IHP
SG13G2. A charge-sensitive preamplifier and its matched dummy feed a pole-zero stage (DA2) and a
series-RC bipolar shaper (DA3) that give about 10 mV/fC of differential peak. DA4 adds the threshold
and a 6-bit trim DAC, and a latch-free comparator with pin-set hysteresis fires on the pulse. At
power-up a small successive-approximation search (sar_trim) nulls the discriminator's offset with the
input quiet. The analog blocks use sg13_hv devices at VDDA 3.0-3.6 V; the trim logic runs at VDDD
1.08-1.32 V; the temperature range is -20 to 85 C.

Every analog block is transistors, resistors and capacitors of the kit. The DA2-DA3 core
(`layout/core.py`) and the preamplifier, one cell for the preamp and its dummy (`layout/preamp.py`),
are drawn by hand-written placement scripts, and the channel's configuration simulates both from
their extracted netlists; the other blocks are simulated from their schematic netlists with junction
areas and estimated wire loads. A Verilog-A model of the channel, its parameters fitted at each corner from block simulations
of the transistors, carries the long sweeps; the trim logic has a self-checking bench, a reset test
and a pass through the kit's stock OpenROAD flow. `doc/datasheet.md` describes the IP as a user
reads it; `signoff/pending` lists what is not met.

## 1. Block diagram

```
 tube --470p--> IN  [preamp]--PA--+                                          THP THN  IHYS
                                  +--[DA2 pole-zero]--[DA3 CR shaper]--SH--[DA4 + trim DAC]--[disc]--COMP
 INB --470p--> [preamp dummy]-PD--+                                              ^                   |
                                                    TRIM[5:0], CAL <--[lvlup]----+---- [sar_trim] <--+  CLK RSTN
```

The blocks are SPICE subcircuits in `cells/`, wired by `cells/channel.sp`.

| Block | File | Function |
|---|---|---|
| preamp | cells/preamp.sp | NMOS-input charge amplifier, Rf 360 kohm parallel Cf 0.43 pF from a follower, filtered PMOS gate line, power-up clamp, output limiter |
| core | cells/core.sp | DA2 (degenerated pair with the pole-zero network), an RC section, DA3 (degenerated pair with series R3-C3 between the sources, cascoded tails, CAL input short); one triode common-mode loop design for both |
| da4 | cells/da4.sp | signal and threshold pairs on shared loads, CAL isolation of the threshold pins |
| trimdac | cells/trimdac.sp | 63 unit current sources in binary groups, half-LSB units for centring and rounding |
| disc | cells/disc.sp | latch-free comparator, hysteresis from IHYS, output at VDDD |
| lvlup | cells/lvlup.sp | VDDD to VDDA level shifter for the trim word and CAL |
| bias | cells/bias.sp | degenerated mirrors from the 20 uA at IBIAS, VCM = VDDA/2, rppd-referenced DAC current |
| sar_trim | rtl/sar_trim.sv | reset code 100000, 8 settle cycles, 6 bits of 2 cycles, DONE after 23 cycles |

Each drawn cell is a short klayout.db script with the kit's PCells: a placement table typed in, wires
as explicit paths between named points, and a check of its devices against the schematic. The core
is mirrored about its vertical axis, with both input pairs in two-dimensional common centroid (ABBA
over BAAB) with dummies, interdigitated resistors with dummy rows and the pole-zero and shaper
capacitors in common-centroid arrays. The preamp interdigitates the ten units of its input device in
one row, with the feedback network and the clamp beside the input. Their plots are
`doc/plots/core_layout.png` and `doc/plots/preamp_layout.png` (`make layout-plot`).

## 2. Results

The table gives each row of the specification with its worst value over the four corners (tt,
ss_hot, ss_cold, ff_cold), from one CI run of this revision (`bash .ci/run` on a clean clone, 24
December 2026: the three configurations SIGNOFF PASS, nothing pending). In every figure the DA2-DA3
core and the preamp with its dummy are their extracted layouts and the other blocks are their
schematic netlists. ENC is an estimate from .noise. `doc/datasheet.md` gives
minimum, typical and maximum of these and of the project's own rows (section 6), the trim logic
(section 6.1), the main curves (section 7) and the crossings run (section 8).

| Figure | Limit | Worst value (corner) | Typical | Source, run | Status |
|---|---|---|---|---|---|
| Sensitivity | 8.8-13.2 mV/fC | 9.30 (ss_hot), 11.33 (ff_cold) | 10.37 | extracted cells, pulse bench | met |
| Nonlinearity, 10-80 fC | 2% FS (stretch 1%) | 0.23% (ff_cold) | 0.13% | extracted cells, pulse bench | met |
| Peaking time | 12-22 ns | 12.53 (ff_cold), 16.40 ns (ss_hot) | 14.3 ns | extracted cells, pulse bench | met |
| ENC, estimate from .noise | 1.2 fC (stretch 0.8) | 0.92 fC (ss_hot) | 0.78 fC | extracted cells, noise bench | met (stretch missed at ss_hot) |
| Residual offset after calibration | 0.3 fC | 0.0024 fC (ss_cold) | 0.0014 fC | extracted cells, calib bench | met |
| Residual offset, 10 seeds a corner | 0.3 fC | 0.127 fC (ff_cold) | | extracted cells, calib bench | met |
| Calibration cycles | 64 | 22.51 | 22.51 | extracted cells, calib bench | met |
| Offset before trim, 10 seeds a corner | reported | -2.50 to 1.69 fC | | extracted cells, calib bench | reported |
| Recovery after the ion tail, from 500 ns | 2% of peak | 1.98% (ff_cold) | 1.90% | extracted cells, recovery bench | met |
| Supply current, VDDA plus VDDD | 7 mA at tt | | 5.36 mA | extracted cells, supply bench | met |
| Whole channel works | 1 | 1 at all four | 1 | extracted cells, channel bench | met |
| Preamp loops' phase margin | 45 deg | 51.2 deg (ss_cold) | 57.7 deg | extracted cells, loops bench | met |
| Common-mode loops' phase margin | 45 deg | 55.4 deg (ss_cold) | 62.5 deg | extracted cells, loops bench | met |
| Start-up settling | 10 us | 4.56 us (ss_hot) | 3.98 us | extracted cells, startup bench | met |
| Channel model's sensitivity against the transistors | 5% | 0.43% (ss_hot) | 0.22% | model, fitted at the corner, against extracted cells, model bench | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | RTL under Icarus, logic bench | met |
| Flow: violations, setup and hold slack, derate | 0, 0 ns, 0 ns, 5% | 0, 77.88 ns (slow), 0.107 ns (fast), 5% | | routed trim logic, flow bench | met |

The drawn cells alone, each DRC clean and LVS matched, with the sensitivity at the four corners on its
extraction (SIGNOFF PASS in the same CI run): the core, 129.7 x 369.9 um, 47976 um2
(`signoff run signoff/core.toml`), and the preamp with its dummy, 175.2 x 251.2 um, 44023 um2
(`signoff run signoff/preamp.toml`). Every part of their N+Activ lies within 20 um of a substrate tie
(LU.b; farthest 19.00 um in the core and 18.83 um in the preamp, `make layout`). The shaper's pulses
at tt, the recovery and the noise at the four corners are drawn in `doc/plots/` by
`doc/plots/make_plots.py` from that run's waveforms;
`doc/plots/core_layout.png` and `doc/plots/preamp_layout.png` are drawn by `make layout-plot`. The
model sweeps (`make sweeps`: linearity from 2 to 100 fC, peaking time against charge, recovery
against the ion tail's t0, threshold scan) write their tables into `doc/sweeps/` and their plots
into `doc/plots/model_*.png`; the datasheet's section 7.1 sums them up, from the revision before
DA4, the preamp and the trim DAC were changed.

`doc/design_review.rst` answers each fault found in review with the test or run that covers it, and
`doc/failures.md` records each design failure with its cause and fix. Rows not met and parts not
built are listed in `signoff/pending`, and CI prints that list.

## 3. Sign-off

`signoff` is the sign-off tool this project needs; it runs the benches, DRC, LVS and extraction
(KLayout, Magic and netgen with the kit's decks) and judges every row. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending
list, and anything else is a failure.

| Configuration | What it signs off |
|---|---|
| signoff/medrik.toml | the channel's rows at tt, ss_hot, ss_cold and ff_cold (locked in signoff/medrik.limits.toml) and the project's own rows; the core from its extraction |
| signoff/core.toml | the drawn core: DRC, LVS, extraction and its sensitivity (locked in signoff/core.limits.toml) |
| signoff/preamp.toml | the drawn preamp: DRC, LVS, extraction and the sensitivity with it alone drawn (locked in signoff/preamp.limits.toml) |

## 4. Use

The project needs ngspice (with the d_cosim code model), Icarus Verilog, KLayout, OpenVAF, the
OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys, Python 3 with numpy and pytest, the
IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`. The plots (`doc/plots/make_plots.py`,
`make sweeps`) also need matplotlib, which CI does not.

| Command | What it does |
|---|---|
| `make layout` | draws the core and the preamp into build/layout/ and fails where a part of their N+Activ lies over 20 um from a substrate tie (the kit's LU.b, which signoff's DRC judges only region by region); needed after any change of their schematics |
| `make sim` | builds the trim logic and the core and runs the pulse and channel benches at tt |
| `make test` | what CI runs: the measurement tests (pytest), then `signoff run` on each configuration in `signoff/` |
| `make model` | compiles the Verilog-A channel model (model/medrik_channel.va) into build/model/ with OpenVAF |
| `make logic` | runs the logic bench and the reset test of sar_trim under Icarus |
| `make flow`, `make flow-plot` | the kit's stock OpenROAD flow on sar_trim into build/flow/, and the plot of the routed block |
| `make crossings` | the pulse, recovery, margins, loops and trim benches at six crossings (benches/crossings.toml), outside CI |
| `make sweeps` | the model's linearity, peaking, recovery and threshold sweeps at the four corners (benches/sweeps.toml), outside CI, each also a target of its own; writes doc/sweeps/ and doc/plots/model_*.png |
| `bash .ci/run` | installs what CI needs, then `make test`, then prints each bench's CPU time, `signoff/pending` and the elapsed time |
| `signoff sim signoff/medrik.toml BENCH --corner tt` | one bench at one corner |
| `python3 -m medrik.run benches/blocks/NAME.sp --corner tt` | one block bench at one corner |

The benches (`benches/`) are plain ngspice decks that write waveforms; `medrik/post.py` measures
them (peak from the pre-pulse baseline with its sign, peaking time, straight-line fit, injected charge,
recovery tail, comparator trip, trim step and range, hysteresis, overload pulses), `medrik/loops.py`
measures every feedback loop's phase margin, `medrik/margins.py` every saturated device's margin and
`medrik/noise.py` each device's share of the noise. The calib, channel and supply benches
co-simulate `rtl/sar_trim.sv` with the transistors through d_cosim and Icarus.

The `model` bench simulates the channel's blocks at its corner (AC at each block's ports, operating
points, a small and a large pulse, the comparator's hysteresis), fits the Verilog-A model's
parameters to them (`medrik/fit.py`), and runs the model and the transistors on the pulse stimulus;
the `logic` bench runs tb/ under Icarus; the `flow` bench runs flow/run.sh and times the routed
block at the slow and fast corners.

Planted faults (`tests/faults/`) are patches that the sign-off applies to a copy; each must make its
named row or check fail. One, no_gap_tie.patch, is applied by tests/test_latchup.py, since the check
it must fail, the substrate ties' reach (`medrik/latchup.py`), is the layout build's own.
