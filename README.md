# Medrik

Medrik is a one-channel amplifier-shaper-discriminator macro for a drift-tube readout chip in IHP
SG13G2. A charge-sensitive preamplifier and its matched dummy feed a pole-zero stage (DA2) and a
series-RC bipolar shaper (DA3) that gives about 11 mV/fC of differential peak. DA4 adds the threshold
and a 6-bit trim DAC, and a latch-free comparator with pin-set hysteresis fires on the pulse. At
power-up a small successive-approximation search (sar_trim) nulls the discriminator's offset with the
input quiet. The analog blocks use sg13_hv devices at VDDA 3.0-3.6 V; the trim logic runs at VDDD
1.08-1.32 V; the temperature range is -20 to 85 C.

This is the first cut: every analog block is transistors of the kit, simulated from its schematic
netlist with junction areas and estimated wire loads. The drawn core, the channel model, the logic
bench, the flow and the planted faults are not built yet (section 4).

## 1. Block diagram

```
 tube --470p--> IN  [preamp]--PA--+                                          THP THN  IHYS
                                  +--[DA2 pole-zero]--[DA3 CR shaper]--SH--[DA4 + trim DAC]--[disc]--COMP
 INB --470p--> [preamp dummy]-PD--+                                              ^                   |
                                                    TRIM[5:0], CAL <--[lvlup]----+---- [sar_trim] <--+  CLK RSTN
```

The blocks are one SPICE subcircuit each in `cells/`, wired by `cells/channel.sp`.

| Block | File | Function |
|---|---|---|
| preamp | cells/preamp.sp | NMOS-input charge amplifier, Rf 419 kohm parallel Cf 0.43 pF from a follower, power-up clamp |
| da2 | cells/da2.sp | degenerated pair with the pole-zero network, triode common-mode loop |
| da3 | cells/da3.sp | degenerated pair with series R3-C3 between the sources, CAL input short |
| da4 | cells/da4.sp | signal and threshold pairs on shared loads, CAL isolation of the threshold pins |
| trimdac | cells/trimdac.sp | 63 unit current sources in binary groups, half-LSB units for centring and rounding |
| disc | cells/disc.sp | latch-free comparator, hysteresis from IHYS, output at VDDD |
| lvlup | cells/lvlup.sp | VDDD to VDDA level shifter for the trim word and CAL |
| bias | cells/bias.sp | mirrors from the 20 uA at IBIAS, VCM = VDDA/2, rppd-referenced DAC current |
| sar_trim | rtl/sar_trim.sv | reset code 100000, 8 settle cycles, 6 bits of 2 cycles, DONE after 23 cycles |

## 2. Results

The table gives each row of the specification with its worst value over the corners tt, ss_hot,
ss_cold and ff_cold of `signoff/medrik.limits.toml`. Every figure comes from the schematic netlists,
from one run of `signoff run signoff/medrik.toml` (the CI run); ENC and the decision noise are
estimates from .noise.

| Figure | Limit | Value | Corner | Status |
|---|---|---|---|---|
| Sensitivity | 8.8-13.2 mV/fC | 9.41-12.33 mV/fC (10.86 at tt) | ss_hot, ff_cold | met |
| Nonlinearity, 10-80 fC | 2% FS (stretch 1%) | 0.30% | ff_cold | met |
| Peaking time | 12-22 ns | 14.4-19.9 ns | ff_cold, ss_hot | met |
| ENC, estimate from .noise | 1.2 fC (stretch 0.8) | 1.10-1.88 fC (1.43 at tt) | ss_hot | missed |
| Residual offset after calibration | 0.3 fC | 0.0025 fC | ss_cold | met |
| Residual offset, 10 seeds at every corner | 0.3 fC | 0.244 fC | ss_cold | met |
| Calibration cycles | 64 | 22.5 | all | met |
| Offset before trim, 10 seeds at every corner | reported | -4.8 to 1.3 fC | all | reported |
| Recovery after the ion tail, from 500 ns | 2% of peak | 3.06-4.19% | ss_hot | missed |
| Supply current, VDDA plus VDDD | 7 mA at tt | 4.23 mA | tt | met |
| Whole channel works | 1 | 1 | all four | met |
| Preamp loop phase margin | 45 deg | 48.6 deg (dummy) | ss_cold | met |
| CMFB loop phase margins | 45 deg | 62.3 deg (DA4) | ff_cold | met |
| Start-up settling | 10 us | 4.61 us | ss_cold | met |

Rows not met or not built are listed in `signoff/pending` with their best figures, and CI prints
that list.

## 3. Use

The project needs ngspice (with the d_cosim code model), Icarus Verilog, Python 3 with numpy and
pytest, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off tool that judges
every row. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | builds the trim logic and runs the pulse and channel benches at tt |
| `make test` | what CI runs: the measurement tests (pytest), then `signoff run` on each configuration in `signoff/` |
| `bash .ci/run` | installs what CI needs, then `make test`, then prints `signoff/pending` |
| `python3 -m medrik.run benches/blocks/NAME.sp --corner tt` | one block bench at one corner |

The benches (`benches/`) are plain ngspice decks that write waveforms; `medrik/post.py` measures
them (peak from the pre-pulse baseline with its sign, peaking time, straight-line fit, injected charge,
recovery tail, comparator trip) and `medrik/loops.py` measures every feedback loop's phase margin.
The calib, channel and supply benches co-simulate `rtl/sar_trim.sv` with the transistors through
d_cosim and Icarus.

## 4. Open items

The drawn DA2-DA3 core, the Verilog-A channel model, the logic bench and reset test, the OpenROAD
flow for the trim logic, the planted faults and the datasheet are not built yet. ENC and recovery
miss their limits; `docs/failures.md` records what was tried, and `docs/review.md` answers each
finding of the planning review.
