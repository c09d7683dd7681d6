# Medrik design failures

Each entry gives the symptom, its cause, the fix and the run that showed it. Runs named like
`shaper_tt1` are block-bench folders made by `python3 -m medrik.run` under build/; they are not kept.
Figures are from schematic netlists at tt unless a corner is named.

## DA2 and DA3 (block benches)

1. **Chain gain 28% low on the first cut.** The shaper bench read 7.77 mV/fC (run `shaper_tt1`).
   Body effect (gmb/gm about 0.25) and a lower gm than estimated cut the gain of the degenerated
   pairs. The pairs were widened and R1, R2 and R3 lowered, which gave 10.76 mV/fC (`shaper_tt_final`).
2. **Output common mode 22-26 mV low at tt.** Cascode DIBL gave the sense and reference triode pairs
   4% different Vds (`shaper_tt2`). Longer cascodes and PMOS mirror brought it to -4/-9 mV (`shaper_tt4`).
3. **CMFB loops near instability.** Phase margins of 42.8 deg (DA2) and 24.5 deg (DA3) in `cmfb_tt1`,
   from poles of the long-channel mirror and cascodes at 20-40 MHz. Smaller mirror and cascode devices
   and a 2.0/2.6 pF compensation cap on the tail gates gave 73/67 deg (`cmfb_loop_tt`), at the cost of
   a -12/-17 mV common-mode error.
4. **DA2 pole at 108 ns instead of 100 ns.** Body effect and 1/gm lengthen the stage pole (`da2_tt`).
   C2*R2 is set to 92 ns, which gives 101.5 ns (`da2_tt2`); C2*(R1+R2) stays at 180 ns.
5. **Bench: one undershoot figure for four charges.** ngspice's `compose ... values` reads a list with
   negative numbers as one sum (`shaper_tt2`). Magnitudes are stored instead.
6. **Bench: empty margins table.** `@n.$var...` device paths do not expand variables in ngspice
   (`margins_ss_cold`). Each device gets its own `show` line.
7. **Bench: CAL rejection not computed.** Vectors of an earlier analysis are gone after `reset`
   (`da3_tt`). The value is kept in a variable with `set x = $&vec`.

## Channel integration (signoff runs on the schematic netlists)

8. **Sensitivity 12.9 mV/fC at tt, above the 10.8 target.** The first channel pulse run
   (a local run at tt) gave 12.87 mV/fC: the preamp gave 3.1 mV/fC with Cf = 0.36 pF because
   its follower has a gain of 0.89, and the shaping peak factor came out near 0.35. Cf was raised to
   0.43 pF and Rf lowered to 419 kohm (Rf*Cf still 180 ns), which gave 11.0 mV/fC and a lower Zin.
9. **The trim search took one clock per bit and ended 4 LSB off.** The adc_bridge on CLK had two
   switching levels, so each edge passed through an unknown state that Icarus counts as a second
   rising edge (calib bench at tt, DONE after 13.5 cycles, residual 0.86 fC). The bridge has one
   switching level now, and the search takes 22.5 cycles.
10. **Operating points failed at ff_cold and for some mismatch samples.** ngspice gave up on gmin and
    source stepping and fell back on a transient start, which itself failed at ff_cold (pulse, noise,
    recovery, loops in the first whole run). Three causes were found one at a time: behavioural
    sources in the benches (threshold and CAL drives), the level shifters' latches and the trim DAC's
    steering nodes without an initial guess, and too few Newton iterations. The benches now use linear
    sources, set `.nodeset` at the reset code, and allow 400 iterations (`itl1`); every operating point
    of the last whole run converged without the fallback.
11. **Calibration runs hung after an operating point.** With an `op` ahead of the transient,
    three of ten mismatch runs of the calib bench stopped with no CPU time: d_cosim does not survive
    a second analysis. The calib bench now starts from a power-up transient instead.
12. **DA4 common-mode loop at 28 deg.** The loops bench measured 27.6 deg at 114 MHz at tt. The
    compensation cap on the tail gates went from 1 pF to 5 pF, which gives 62-72 deg at every corner.
13. **PA-PD 34 mV off at the end of the start-up run.** The dummy input's 10 Mohm to ground drained the
    charge that power-up leaves on the 10 pF node with 4.8 ms time constant. The resistor now sits
    across the dummy's coupling capacitor (review finding R15).
14. **Residual offset up to 0.57 fC for 7 of 40 mismatch runs.** The CAL short across DA3's inputs
    moved DA3's own output offset, because DA3's short tails turned DA2's DC output difference into an
    offset (tt sample 9: trip -54 mV before trim, +6.3 mV after). DA3's tails went from l = 1 um to
    l = 4 um at the same W/L; all 40 runs then read at most 0.24 fC (review finding R14).
15. **Pre-trim trip outside the bench's ramp.** One ff_cold seed's offset lay beyond the +-60 mV ramp
    of the calib bench, so its post script failed. The ramp spans +-150 mV now.

## Core, trim and loops (second step; `signoff sim` runs of single benches, schematic)

16. **DA3's cascoded tails had 0.085 V above Vdsat at ss_cold.** The first cascode version kept the
    tails at l = 4 um (Vdsat 0.195 V) under a cascode whose gate is the stage's bias diode; the tail's
    Vds came out at 0.28 V (DA3 DC deck, ss_cold, 60 mV at the inputs). With the output resistance now
    set by the cascode, the tails went to l = 1 um (Vdsat 0.127 V): margin 0.156 V (margins bench,
    ss_cold), and the CAL short moves DA3's offset by 0.37 mV for 60 mV instead of 2.1 mV.
17. **DA3's common-mode loop at 47 deg.** The cascodes add a pole at the tail nodes; with the old
    0.6 pF on the tail gates the loop crossed at 13.8 MHz with 47.1 deg (loops bench, tt). The
    capacitor went to 1.5 pF: 58 deg.
18. **The bias block's DAC-current loop at 15 deg.** Opened for the first time (loops bench, tt): the
    sense amplifier's output and DAC_SENSE are both high-impedance nodes, and the feed's gain into
    Rdac (about 30) put the crossing at 37 MHz, beyond the pole at DAC_SENSE. A 4x smaller tail gave
    28 deg; source degeneration of the feed took its headroom under the shared cascode bias (loop
    gain 0.02). The fix is a Miller capacitor from DAC_GATE to DAC_SENSE with 5 kohm against the
    right-half-plane zero, and the pair on 2.5 uA: 73 deg at 3.5 MHz.
19. **Trim LSB 0.264 fC at tt.** Above the window of 0.25 fC +-5% (trim bench, tt). The DAC's
    diode units were made 3.5% wider than its output units: 0.253 fC.
20. **Trim bench: operating points against the code failed.** Operating points at codes other than
    the reset code and with CAL high fell back on ngspice's transient start, and with a larger gmin
    one of them failed outright (trim bench, tt). The bench now takes every state from one transient,
    held and sampled, and centres its ramps on the nominal step instead of on operating points.
21. **Trim bench: time step too small at the hysteresis trip.** With 2 uA of hysteresis the
    comparator's snap on a slow ramp stopped gear integration at tt (5 ns and 1 ns steps differ only
    in run time; 2 ns passed). The bench integrated with the trapezoidal rule for a while, which gave
    the same trips as gear at 2 ns to 1 uV in half the time, until trapezoidal runs stopped the same
    way at ff_cold and at the ss, -20 C, 3.0 V crossing (entry 42): gear at 2 ns again.

22. **Channel operating point failed at ff_cold with the core extracted.** The extraction leaves each
    resistor body as a net joined to the rest only by capacitance (pulse, margins and trim benches,
    ff_cold, extracted core; the schematic core converged). Every configuration sets `rshunt`, which
    gives those nets a DC path (1 Tohm at first, 100 Gohm since entry 42).

## Preamplifier noise and overload (block and channel runs, schematic)

23. **A second COMP pulse 551 ns after -800 fC.** The power-up clamp, gated straight from FEEDBACK,
    fed the overload charge into the 470 pF coupling, which gave it back later; from 1.6 pC the shaper
    stayed stuck (overload bench, tt). The clamp's gate now follows FEEDBACK through a 0.1 us RC, so an
    overload leaves it off and the excess charge leaves through the 380 ohm termination.
24. **Late lobe at ff_cold.** A 0.13-0.27 V lobe near 450 ns fired COMP twice for 0.8 and 1.6 pC: OUT
    swung 1.8 V to the rail and the loop took about 700 fC (overload bench, ff_cold). A PMOS limiter on
    OUT, referenced to a replica of the input device and follower, caps OUT 1.35 V above its rest.
25. **Lobe near 200 ns from 1.6 pC on.** The booster slewed `ncascode` back slowly, the loop stayed open
    for 50 ns and OUT dropped at once (overload bench, tt). The booster's compensation went from 1 pF
    to 0.7 pF.
26. **Start-up of 6.1-6.9 us with the filtered gate line.** An extra filter on the IB line and a slow
    pgate filter held the load current moving, and IN follows it only by charging the 470 pF through
    Rf (startup bench, ss_cold). The gate reference now runs at 80 uA with a hold capacitor and one
    RC section, and the bias block's mirrors are degenerated: 5.08 us at ss_cold.
27. **Operating points failed at ff_cold and tt while the preamp was reworked.** A start-up bypass
    switch gated by `ncascode`, and the limiter's drain tied straight to VSS (block runs). The bypass
    was dropped and the limiter drains through 1 kohm.
28. **Overload bench: operating point failed at ff_cold.** With hysteresis on, the comparator is
    bistable at DC. IHYS ramps up over the first 100 ns of the run.
29. **Overload bench: the injection ramped from t = 0.** In ngspice `vector(n)` holds 0 to n-1, not
    zeros; the schedule multiplies it by 0 first.
30. **Overload post script missed a COMP edge** just after a window's start, because it searched each
    window alone (test case `overload_middle`). Edges are found over the whole run and then sorted.
31. **Noise sum check too loose.** A device left out of the sum (0.7% of the total) still passed,
    because the check was relative to the total's maximum (test `test_a_device_left_out_fails_the_sum`).
    The spectra are compared point by point.

## Shaping and the core's DC margins (channel runs, schematic)

32. **Channel operating point at ff_cold converged by chance.** With the threshold at zero the
    comparator sits at its trip point with a gain near 10^4, and Newton lands either way (pulse and
    recovery benches, ff_cold and tt). The pulse and recovery benches hold a 10 fC threshold and set
    the comparator's stages as nodes, which converges directly at the four corners.
33. **DA2's tails 0.025-0.05 V above Vdsat at the fast, hot crossings** (Vdsat 0.38 V). Tails of
    128/1 um: 0.215 V or more at the corners and crossings.
34. **DA3's tail and cascode 0.141 V (ss, bcs passives) and 0.145 V (ss_hot).** The stack was taller
    than DA3's source level allows. A wider input pair (320/0.45 um, 45-55 mV less VGS) and wider
    cascodes: 0.168 V or more.
35. **DA2's common-mode loop fell to 41 deg, DA3's to 42-47 deg.** The wider tails raise the loops'
    gain and the wide cascodes and input pair load their fast nodes. 4.5 pF and 2.4 pF on the tail
    gates: 67-72 and 55-62 deg over the corners.
36. **A loop broken at the tail gates read -52 to -91 deg** with no ringing in a transient: the large
    tail-gate capacitance takes the loop's dominant node with it. The loops bench breaks the
    common-mode loops at the sense gates.

## Drawn core (layout/core.py, signoff/core.toml)

37. **Operating point failed at ff_cold with the first drawing.** Resistors split into series units
    left nodes with only two resistor models on them (singular matrix). Resistors are split into
    parallel half-width units.
38. **core_sensitivity unmeasured.** In an analog configuration every listed cell needs a layout; the
    configuration lists only the core, and the deck takes the other blocks' schematics.
39. **Wiring cost 7% of the sensitivity.** d2p and d2n carried 117 fF over four routing channels
    (9.96 mV/fC at tt, 8.87 at ss_hot, extracted). Resistor sections beside their stage, groups turned
    independently, an orientation search that weighs wiring, and narrower signal wires: about 50 fF a
    net, 2.4% below the schematic.
40. **Mirrored transistor units misplaced** (LVS 25 against 23 devices, DRC TGO.e): the mirrored
    PCell was moved by its base and top instead of its top.
41. **DRC M3.b and V2.b at via landings** of one net close together on a track. Close pads are joined
    at full width, and a net whose stubs come closer than the pitch gets two tracks.

## Crossings (make crossings, extracted core)

42. **Operating point failed at the fs crossing; the trim bench stopped at ss, -20 C, 3.0 V.** With
    1 Tohm of `rshunt` Newton did not converge at fs, 3.3 V, 27 C (pulse and recovery benches), and
    the trim bench's transient stopped with a time step too small at the 2 uA hysteresis trip at the
    ss, -20 C, 3.0 V crossing; the schematic core converged at fs. Decks run by hand at both
    crossings ran through with 1, 10 and 100 Gohm (gear integration or a 1 ns step also ran the
    transient through, at more cost). 1 Gohm takes 1.2% off the sensitivity (10.694, 10.691, 10.680
    and 10.566 mV/fC at 1 Tohm, 100, 10 and 1 Gohm; pulse bench, tt, schematic). With 10 Gohm the
    whole run's operating points at ff_cold fell back on ngspice's transient start (CI run). Newton's
    convergence hangs on many nodes at once: seeding all of them from a solved point converged, and
    leaving out the bias block's, the core's, DA4's or the preamp's nodes did not (ff_cold, op runs by
    hand). With 100 Gohm the operating points of the pulse, recovery, noise and overload decks at the
    four corners, and of the pulse and recovery decks at the six crossings, converged directly, and
    the trim transient ran through at ss, -20 C, 3.0 V. `rshunt` is 100 Gohm in both configurations;
    it moves the sensitivity by 0.03%.

## Whole CI run

43. **CI took 35 min 27 s on 8 cores** (limit 30), 212 CPU-minutes, 138 of them in the 44 calibration
    runs. Two thirds of a calibration run went into its power-up, where the chain swings and the
    comparator chatters (time points counted in a deck run by hand at tt: 4600 of 6400 between 1.0
    and 1.75 us); holding the clock or a threshold during the reset saved little. The two sign-off
    configurations now run side by side, since the core's uses four cores. The calib deck at reltol
    1e-3 ran a third faster, but two mismatch seeds at ff_cold stopped on a time step too small in
    the power-up (second CI run, 26 min 52 s); at 5e-4 both ran through, and against 1e-4 the trips
    moved by at most 0.034 fC before the search and 0.002 fC after it, with the same kept code.

44. **The planted fault dac_resistor_length gave no value instead of a failing one.** With half the
    unit current the trip of code 0 lay 44 mV from code 32's, at the edge of a ramp centred on the
    nominal 88 mV, and the trim bench stopped with "COMP does not fall" (faults check, CI run). The
    ramps of codes 0 and 63 now run from code 32's nominal trip to twice the nominal range at the same slope,
    so that any step between zero and twice the nominal one is measured (tests
    `test_a_step_far_from_the_nominal_one_is_measured`); the fault then reads 0.124 fC a code (trim
    bench with the patch, tt).

## Recovery after the ion tail (row recovery, limit 2% of peak)

Four attempts; the fourth meets the row at the four corners on the extracted core. The tail is read
500 ns after the ion-tail pulse's start (recovery bench).

| State | Change | Result, ss_hot / tt / ss_cold / ff_cold | Run |
|---|---|---|---|
| first build | DA2 zero at 180 ns, C3 = 6 pF | 2.64-3.31% over the corners | second whole run, schematic |
| after finding 14 | long DA3 tails, which removed a DC gain of about 0.08 from DA3 | 3.06-4.19% | third whole run, schematic |
| attempt 1 | DA2 zero moved to 155 ns (R1 8.3 kohm), C3 3.9 pF | 2.11-2.98% (tt 2.56%) | recovery bench, four corners, schematic |
| attempt 2 | values only: Rf 449 k, R1 7.5 k, R2 2 x 2.8 k, C2 2.5 pF, R3 2 x 1.38 k, C3 3.9 pF | 2.15 / 1.97 / 2.07 / 2.07% | recovery bench, four corners, schematic, earlier preamp |
| attempt 3 | RC section between DA2 and DA3 (5.0 k each side, 0.11 pF) | 2.08 / 1.92 / 2.03 / 2.04% | recovery bench, four corners, schematic, earlier preamp |
| attempt 3, new preamp and drawn core | same values; the preamp's filtered gate line and follower sink changed its pole, the wiring its gain | 2.37-3.10% over the corners, 3.10% at ss_hot | whole run (CI), extracted core |
| attempt 4 | all nine constants re-fitted over the four corners at once: Rf 360 k, pole-zero 11.9 k // (2 x 7.3 k + 17.4 pF), R3 2 x 0.53 k, C3 3.37 pF, Cl 38 fF, RC section 8.8 k and 34 fF | 1.93 / 1.86 / 1.93 / 1.95% | recovery bench, four corners, extracted core |

Why it was hard: the 700 ns cut of the ion tail alone drops the output by about 3.3-3.6% of the peak,
about 40 ns after the cut, so the best chain leaves a slow residual of about half that lobe just before
the cut. The residual's time scale moves with the on-chip RC products (0.80-1.22 of tt from rppd and
cmim alone), while the tube's 182 ns high-pass, the ion tail's shape and the cut do not move; the
preamp's input resistance (28-38 ohm) moves the prompt charge by about 2.4% between the slow corners.
An ideal-chain model fitted stage by stage to the transistor waveforms (within 0.05-0.15 points) put
the best reachable tail near 1.85% at ff_cold's 12.6 ns peaking with the RC section. Attempts 1-3 were
chosen at tt and checked at the corners; attempt 4 was chosen against the worst of the four corners
with that model, then checked on transistors. Its slow lead in DA2 (zero 460 ns, pole 250 ns) lifts
the part of the tail that the cut removes. The margin is 0.05 points; the crossings run reads it at
the supply and temperature ends (doc/datasheet.md, section 7).

## ENC (row enc, limit 1.2 fC)

45. **ENC 1.10-1.88 fC over the corners** (third whole run), 0.96-1.60 fC after the first recovery
    attempt. The preamp's input device was first suspected (1.25-1.3 nV/rtHz against a budget of 0.8,
    block bench `preamp_tb_tt`). Per-device contributions (noise bench, ss_hot, schematic) showed
    instead that the line making the preamp's PMOS gate carried about 63% of the output noise power:
    that gate drives 1 mA of bleed and load current into the input drain. The gate line now runs from
    an 80 uA reference with a hold capacitor and one rppd-cmim section (-3 dB at 0.66 MHz), and the
    input device is split into ten instances, because the kit's model lumps a fixed gate resistance
    into each instance: 0.90-0.91 fC at ss_hot, bias lines 4.6-6.6% of the noise. With the shaping of
    recovery attempt 4: 0.94 fC at ss_hot, 0.79 fC at tt, bias lines 5.0% (noise bench, extracted core).
    The stretch row of 0.8 fC stays missed at ss_hot; the termination's own noise is 76% of the total.

## Logic bench and reset test (tb/, Icarus, `signoff sim signoff/medrik.toml logic`)

46. **Every kept code one below the rounded one** (256 of 272 cases, e.g. 36 against 37 at -1.3 fC;
    first logic bench run). The bench's comparator model added half an LSB while CAL is high, but the
    trim DAC sinks the CAL unit from OUTP (cells/trimdac.sp), -0.5 LSB, and only that sign makes the
    search round. The model now subtracts it and the bench states the sign; failures = 0 (logic bench
    at tt).

47. **The reset test counted 444 unknowns on known outputs** (trim = 100000, cal = 0, done = 0 printed).
    `$isunknown` on a concatenation reported known values as unknown in this Icarus build. The test
    compares the reduction XOR with `1'bx` instead; it reads 0 on the RTL and 116 on a copy whose
    reset leaves TRIM unset.

## Stock OpenROAD flow of sar_trim (flow/, `signoff sim signoff/medrik.toml flow`)

48. **Setup and hold slack read 0.0000 ns at both corners, and the bench passed** (first timing
    script, `python3 -m medrik.flow --no-run` on a finished flow). The script called OpenSTA's internal
    `sta::worst_slack_cmd`, which printed zero without a warning; `report_worst_slack` on the same
    database gave 77.88 ns and 0.60 ns. The bench now reads `worst slack max|min` from
    `report_worst_slack -max/-min -digits 4`, one session a corner, and a missing or garbled value
    fails.

## Channel model (model/medrik_channel.va, `signoff sim signoff/medrik.toml model`)

49. **Every node of the model NaN at the operating point, gmin stepping failed** (first model run,
    a deck run by hand). The logic threshold of TRIM and CAL divided by V(VDDD), which is zero when
    the iteration starts. It is now tanh(12 (V(pin) - V(VDDD)/2)), with no division.

50. **Model peaking 4.4 ns and 4.48 mV/fC against 14.9 ns and 10.12 mV/fC on transistors** (model
    bench at tt). The preamp's open-loop gain-bandwidth of 4 GHz was too high, and DA3's constant was
    taken from the drawn R3-C3 (3.6 ns) without the pair's 1/gm, which lengthens it. Set by hand to a
    0.15 MHz open-loop pole, t3 10 ns, an output pole of 9 ns and g3 30.3: 0.27% at tt.

51. **Model sensitivity 10.2% above the transistors at ss_hot and 8.6% below at ff_cold** (model
    bench at both corners; limit 5%). The model's parameters are constants set at tt, while the
    transistor gain moves by -10/+9% over the corners. Mended by the block fit at each corner
    (entries 56-63): 0.13-0.59% at the four corners.

## Model sweeps (benches/sweeps.toml, `make sweeps`)

52. **Threshold scan: 50% point 1.3 fC above the charge at 30 fC** (first scan at tt, 50 pulses a
    threshold). The injection step was returned by a 200 ns ramp after each pulse, and the response to
    that opposite charge still sat 1.2 fC from the baseline at the next pulse. The source now steps
    down at every pulse (a staircase, the kit's cap_cmim being linear): 0.18 fC at 30 fC.

53. **Linearity: the deviation from the line jumped by 0.3% FS between neighbouring charges** (first
    `make sweeps`, all corners). The measured charge, the integral of the injection current, moved
    by 0.1% with the length of the first step after the edge's breakpoints. The charge sweep now
    steps at most 0.02 ns, and the charge per volt drifts smoothly (0.07% over the sweep, no jump
    above 0.01%).

54. **`make sweeps` ran four ngspice at once** (first run). `signoff sim` runs the corners side by
    side. The targets pass `-j 2`.

55. **Model recovery 10.5% of peak at t0 = 10 ns, against 1.86% on transistors** (recovery_t0 sweep,
    every corner; limit 2%). The model's parameters were set by hand on the pulse's peak and peaking
    time only (entry 50), and its slow part (DA2's zero and pole against the preamp's Rf Cf and the
    tube coupling) was never matched. Mended by the block fit (entries 56-63); the sweep's figures with
    the fitted model are in doc/sweeps/recovery_t0.md.

## Block fit of the channel model (`signoff sim signoff/medrik.toml model --corner ...`, schematic
## blocks, core extracted)

56. **Model 6.6% below the transistors at tt with the preamp fitted as Rf || Cf** (first fit). The
    preamp's feedback admittance, read from the AC run, falls from 430 to 357 fF between 0.1 and
    10 MHz: the power-up clamp's gate capacitance couples IN to a gate that follows FEEDBACK through
    0.1 us, and Rf's own capacitance spreads along it. The model's preamp now has the clamp's
    capacitance to a lagging node (ccl, tcl) and Rf as a T section (crf), and is fitted on its
    transimpedance and input impedance together: within 0.5% up to 10 MHz.
57. **DA2 read at its own outputs fitted no low-order form** (AC run, tt). Its gain falls from 2.47 to
    1.2 between 7 and 40 MHz, where the RC section and DA3's wide input pair load it. Read from DA2's
    inputs to DA3's inputs, RC section included, a pole-zero pair, a biquad and a real pole fit it
    within 0.5-1.3% up to 60 MHz at the four corners.
58. **DA3 as a CR-RC section left 4% and moved the model's sensitivity by 1.2% with the band's edge**
    (tt). The shaper has a DC leak (a zero at 16 kHz, its tails' finite output resistance) and a
    lead-lag near 110-150 MHz. With both in the form: 0.03-0.19%.
59. **The open-loop gain's fit alternated between solutions with a right-half-plane pole** (tt,
    Sanathanan-Koerner iterations over 10 kHz-300 MHz). 1/A is now fitted as a polynomial in s, one
    linear solve, and the iterations of the other fits keep their best step.
60. **The fit's zero-threshold operating point failed at ff_cold** (gmin, source stepping and the
    transient start all failed): with the threshold at zero and the trim at code 32 the comparator
    sits at its trip point. The zero-threshold and CAL points are taken at code 40.
61. **DA4's fit left 6.9% at ss_hot up to 300 MHz, the preamp's 6.3% at ff_cold up to 100 MHz.** DA4
    is fitted to 100 MHz and the preamp to 60 MHz now (2.9% and 2.5% at the worst corner); the
    pulse's spectrum lies below.
62. **Model 2.3-3.2% below the transistors at every corner with linear blocks.** The transistor
    chain's gain rises with charge: from 10 to 80 fC, DA2's by 2.3% and DA3's by 0.8%, the preamp's
    falls by 1.6%, so the slope over the four charges exceeds the small-signal gain. Each block's gain
    against its output amplitude is now fitted from a 10 fC and an 80 fC current pulse into the tube
    node: 0.13-0.59% at the four corners, and the model's nonlinearity over the four charges
    0.19-0.24% against 0.23-0.38% on transistors.
63. **The large-signal runs first read 20 and 90 fC for pulses of 10 and 80 fC** (tt). The pulse
    bench's own 10 fC injection step was still in the deck beside the new current source. The deck
    holds it at zero now.

64. **The model kept its hysteresis with CAL high** (reading the model file against cells/disc.sp).
    The comparator's CALB switch turns the hysteresis pair off during calibration, so a trim search
    run on the model would have decided with hysteresis the channel does not have. The model's
    hysteresis is now multiplied by (1 - CAL). No bench of this project runs the model with CAL high
    and IHYS on, so no recorded figure moves.

## Drawn views and the measurements that must see their failure

65. **The channel bench passed a COMP latched high.** It counted COMP's rising edges only, so a COMP
    that rose on the 30 fC pulse and never fell gave no stray edge (synthetic run, works = 1). COMP
    must now fall within 200 ns of the injection and stay low through every quiet window
    (tests/test_channel.py, among them the latched case).
66. **The startup bench read a slow drift as settled.** Its target was the mean of the run's last
    0.5 us, so a node drifting with a 170 us time constant read as settled 112 mV short (synthetic
    run). The target is now each node's value at the deck's own operating point, solved at the final
    supplies before the power-up, and a node still outside its band at the end fails the run
    (tests/test_startup.py).
67. **The startup deck's operating point fell back on a transient start** (startup bench, tt, preamp
    and core extracted). The fallback solves at the transient's time-zero sources, with the supplies
    at zero, and gave a reference with 18 uA of supply current. Node sets at the preamps' one-VGS
    levels (benches/op.inc) make it converge. A node set is also the transient's initial value under
    `uic` (a 1 kohm-1 nF deck run by hand: the node started at the node set's 0.7 V), and the
    comparator's node sets stopped the first try on a time step too small at 10 ps (startup bench,
    tt). Every node with a node set now starts the power-up at zero through `.ic`, which takes
    precedence (same hand deck), and the post refuses a reference that came from a transient start.
68. **Command benches accepted an operating point from a transient start** (ngspice's "Transient op
    started" matched no error pattern). It is an error now (tests/test_deck.py). With the core drawn by
    hand, the channel's operating point at tt failed gmin and source stepping and fell back (pulse
    and margins decks); node sets on IN, INB, PA and PD near their solved values (0.60 and 1.38 V at
    tt) let gmin stepping converge (op deck run by hand, tt), and every deck that solves an operating
    point includes them (benches/op.inc).
69. **The model's threshold points fell back on a transient start** (model bench, tt, preamp
    extracted). At code 40 and zero threshold the comparator is decided high, against the deck's
    node set; at code 24 it is decided low, as the node set has it, and the points converge.
70. **The saturation-margin bench counted the drawn core's dummies** (-0.109 V at a dummy, margins
    bench, tt, core extracted). A device whose drain, gate and source share one net is left out;
    0.189 V without them.
71. **The threshold scan's noise was a constant.** The sweep typed in each corner's ENC from an
    earlier run. It now runs the noise bench's .noise and 30 fC pulse on the transistors at the corner
    in the same run (0.795 fC at tt against the constant's 0.79; threshold_scan at tt).
72. **The noise bench's shares named the preamp's devices.** Magic numbers an extracted cell's devices
    (X0, X1, ...), so the patterns of the schematic's names matched nothing and the bench stopped
    (noise bench, tt, preamp extracted). The bias-line and input devices are now found by their nets
    in the run's own cells.
73. **Calibration's power-up dominated CI.** The 40 mismatch seeds now start from the operating point
    with RSTN low, 8.7 us earlier than from the supply ramp, and the threshold ramps before the
    search take 0.8 us each way instead of 2 us; the four nominal runs keep the supply ramp and the
    10 us reset hold. Both starts run the same ramps. At the nominal seed at tt the two starts gave
    offsets before trim of 0.05418 fC (ramp) and 0.05413 fC (operating point) and residuals of
    0.00138 and 0.00139 fC, 0.00005 fC apart at most (calib bench at tt, both starts, at the
    commit that adds entry 78; core and preamp extracted). At seeds 1 and 2 the offsets before trim
    of the two starts agreed within 0.0002 fC (calib bench, tt, before the ramps were reversed).
74. **The supply bench spent 321 s of analysis on 1 us of quiet current** (supply bench, tt). With the
    threshold at zero the trimmed comparator sat at its trip point after calibration, and the run
    took its steps through the power-up. It now starts from the operating point with RSTN low, with
    the channel's 10 fC threshold on the pins: 5.360 mA against 5.365 mA from the ramp, in 115 s.
75. **A mismatch seed stopped on a time step too small 0.17 us after its operating point** (calib
    bench, ss_hot, seed 1, first whole CI run of this revision). The threshold moved from +0.2 V at
    the operating point to the first ramp's start at -0.15 V within 0.3 us and crossed the trip on
    the way. The operating point now holds the threshold at -0.2 V, below the first ramp's start,
    with the comparator decided high; the seed runs through (calib bench, ss_hot, seeds 1 and 2).
76. **Whole CI took 32 min 11 s on 8 cores** (217.5 CPU-minutes; limit 30 min), with both cells
    extracted. ngspice's KLU solver took 24% off a calibration run against Sparse with the same trips
    to 0.0001 fC (calib deck, ss_hot, seed 1, run by hand), and is now set in every deck that runs no
    .noise, which KLU breaks; the pulse runs end at 420 ns, past every window they are measured in;
    the threshold bench's settings lie 2.8 us apart instead of 3.8 us; the channel bench's pulses
    follow the end of calibration closer. The figures of pulse, trim and threshold at tt stayed
    within their last digit (benches run at tt before and after).
77. **With KLU the trim deck stopped on a time step too small at ff_cold** (at the tube's node, 12.4 us;
    second whole CI run of this revision), where the same deck with Sparse runs through (trim deck
    run by hand). The trim deck keeps Sparse.
78. **Seven of 40 mismatch seeds failed their operating point** (ff_cold seeds 3, 5, 7-10, ss_cold seed
    8; second whole CI run). The operating point held the threshold at -0.2 V with the comparator
    decided high; with that start both solvers fell back on a transient start at ff_cold seed 3, and
    with the threshold at +0.2 V and the comparator decided low both converged by gmin stepping (op
    decks run by hand). In reset the threshold now ramps down first, from above its start, so the
    operating point sits at +0.2 V, decided low, and no trip is crossed before the first ramp.
79. **The drawn core and preamp broke the kit's LU.b** (KLayout, each part of N+Activ judged, on a
    clean checkout of bfc13de: 4 parts in the core, the middle units of DA3's input centroid, and 18
    in the preamp, in its input row and the clamp). signoff's DRC passed both, since the
    kit's deck flags an N+Activ region only when no part of it comes within 20 um of a tie. DA3's
    centroid is 49 um wide with ties at its ends alone; the preamp's input fingers are 60 um tall
    with a tie under the row alone, and the clamp's far side lay 22 um from the guard ring. A tie now
    runs along each centroid's row gap, ties stand in the preamp's input row and beside the clamp,
    and `make layout` judges each part (medrik/latchup.py): farthest 19.00 um in the core and 18.83
    um in the preamp; DRC, LVS and the drawn cells' pulse benches at tt pass, the sensitivity within
    0.02% of before (10.345 and 10.606 mV/fC).
80. **The startup bench stopped on a time step too small at ff_cold** (433 ns into the supply ramp,
    at VDDA 1.56 V, trouble at the tube's node; first whole CI run after entry 79), where it had run
    through before. The extracted cells' capacitances had moved by a few fF, and with the deck's
    10 ns largest step the Newton iteration failed at that point with KLU and with Sparse alike. With
    a 5 ns largest step, reltol 5e-5, trapezoidal integration or chgtol 1e-16 it runs through, and
    the four settle within 3.565-3.571 us; with abstol or gmin 1e-13 it stops at the same point
    (startup deck at ff_cold, run by hand). The deck now takes 5 ns at most, as the channel and
    supply decks do: 3.566 us at ff_cold.
