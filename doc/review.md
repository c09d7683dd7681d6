# Medrik design review

## 1. Planning findings

The planning review found thirteen faults in the plan (R1 to R13). Each is answered in the design
and covered by a bench, a test or a run, listed below with its result. Figures come from the
schematic netlists with junction areas and estimated wire loads, from `signoff run
signoff/medrik.toml` unless another run is named. Block-bench runs (`benches/blocks/`) are made with
`python3 -m medrik.run` and are not part of CI.

| Finding | Fix in the design | Test or run | Result |
|---|---|---|---|
| R1 DA2 input pair without headroom | Preamp output one VGS above its input (follower drives Rf, Cf) | operating point of the channel (pulse bench netlist) at ss_cold 3.0 V and ff_cold 3.6 V, a local operating-point run | ss_cold: PA 1.59 V, DA2 source legs 0.65 V, DA2 tails 0.34 V and DA3 tails 0.39 V above Vdsat. ff_cold: PA 1.27 V, DA2 source legs 0.47 V, DA2 tails 0.13 V above Vdsat, short of 0.15 V (open); the channel still works there |
| R2 power-up takes tens of microseconds | Self-timed clamp on IN, conducting only while the follower output stands a threshold above IN | startup bench, IN, INB, PA-PD, each CM and the VDDA current | settle_us 3.5-4.6 us at the four corners (limit 10) |
| R3 CAL shorts the driven threshold pins | Series switches from THP/THN open in CAL, matched switches clamp both threshold gates to VCM | channel bench holds 110 mV on the pins through calibration | works = 1 at the four corners; DA4 block bench: 0.6 nV of the 110 mV left with CAL high |
| R4 the SAR truncates | CAL-gated half-LSB unit in trimdac (-0.5 LSB while calibrating) | calib bench at every corner and 10 seeds; logic bench with n +- 0.45 LSB | calib: see the table of results in README.md; the logic bench is not built (pending) |
| R5 reset state spoils the pre-trim trip, release asynchronous | Reset TRIM = 100000, CAL = 0, DONE = 0; release through two flops; CAL on the first clock after | calib bench measures the trip in reset; Icarus reset test | offset_pre_fc reported at every corner and seed; the reset test is not built (pending) |
| R6 gain chain 2-3x short | Preamp 2.6 mV/fC (Cf 0.43 pF), gains set by rppd ratios in DA2 and DA3 | pulse bench | 10.7 mV/fC at tt |
| R7 sensitivity spread against the window | Gains are rppd ratios, time constants rppd x cmim | pulse bench at the four corners | 9.29 (ss_hot) to 12.12 (ff_cold) mV/fC; ratio 1.30 (budget 1.44) |
| R8 no fixed sign | Signs fixed end to end; signed leading peak; COMP within 22 ns | `medrik.measure.leading_peak` fails on a larger negative lobe; `test_inverted_chain_fails_with_a_clear_error`; channel bench | the test passes; COMP rises 9.3 ns after the 30 fC injection at tt |
| R9 calibration decided by noise | CAL closes a switch across DA3's inputs | noise bench, second .noise at DA4 out with CAL | cal_noise_fc 0.028-0.063 fC (estimate from .noise); see R14 |
| R10 14 ns peaking fails ff_cold, recovery depends on tau2 | 16 ns planned (14.9 ns at tt after the recovery attempt), tau2 = 100 ns | pulse and recovery benches at the four corners | peaking 12.7-17.4 ns; recovery 2.1-3.0% against 2% (pending, doc/failures.md) |
| R11 dummy input has no DC path | 10 Mohm from TB across the coupling capacitor to INB (see R15) | every bench's operating point | every operating point converges |
| R12 supply current of one supply | idd_ma is VDDA plus VDDD from a transient | supply bench | 4.23 mA at tt (limit 7); the trim logic draws nothing in d_cosim, so VDDD carries only the comparator's output stage and the level shifters |
| R13 preamp series noise under-budgeted | en budget 0.8 nV/rtHz | noise bench at ss_hot | the preamp reaches 1.25-1.3 nV/rtHz; ENC 0.96-1.60 fC against 1.2 (pending) |

## 2. Findings of the first build

Two faults of the plan showed up only in simulation. They are answered the same way.

| Finding | Failing case | Severity | Fix | Test or run |
|---|---|---|---|---|
| R14 the CAL short moves DA3's offset | calib bench, tt, mismatch sample 9: trip -54 mV before trim, +6.3 mV after (0.57 fC) | residual offset row missed in 7 of 40 runs | DA3's tails lengthened from 1 um to 4 um, which cuts the shift from 7.6 mV to 2.1 mV for 60 mV of DC difference at DA3's inputs | calib bench at every corner and seed |
| R15 the dummy's DC path to ground holds PD off for milliseconds | startup bench, tt: PA-PD at -34 mV after 12 us, decaying with 10 Mohm x 480 pF | the start-up row read a settled channel that was not | the 10 Mohm goes across the dummy's coupling capacitor, so the capacitor stores no charge at power-up | startup bench, papd settles within 2 mV |
