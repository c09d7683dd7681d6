Medrik design review
====================

The plan was reviewed before design, the first build after its first whole run, the revised plan again,
and the built specification. Each fault found is listed below with its failing case, its severity, the
fix or the reason for none, and the test or run that covers it. Severity is *high* where a row of the
specification would be missed or the channel would fail in use, *medium* where a margin or a budget
would be lost, and *low* for a fault of a bench or a figure. Figures come from the schematic unless
marked *extracted*; each names the bench and corner that gave it.

1. Planning review
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - PA and PD sit one VGS above ground, so DA2's sources and tails sit near 0.1 V at ss_cold 3.0 V
     - high
     - Rf and Cf close from a follower, so the preamp output sits one VGS above its input
     - margins bench at every corner (row saturation_margin); crossings run
   * - R2
     - The 470 pF coupling charges only through Rf: tens of microseconds to the operating point
     - high
     - Power-up clamp on IN, off in operation; the startup bench watches IN, INB and PA - PD
     - startup bench at every corner (row startup)
   * - R3
     - A tie switch across driven threshold pins leaves most of a 10 fC threshold on DA4 during CAL
     - high
     - CAL opens series switches from THP and THN and clamps both threshold gates to VCM
     - channel bench keeps 110 mV on the pins through calibration (rows channel, channel_typical)
   * - R4
     - A binary search keeps the code below the offset: up to one LSB of residual at ss_hot
     - high
     - CAL-gated half-LSB unit in the DAC so the kept code rounds
     - calib bench, 10 seeds at every corner (row residual_offset_mismatch)
   * - R5
     - Reset state with CAL high hides the pre-trim trip; asynchronous release can skip a bit
     - medium
     - Reset code 100000 with CAL low; release through two flip-flops; CAL on the first clock after
     - calib bench measures the trip in reset (row offset_before_trim); Icarus reset test
       (tb/sar_trim_reset_tb.sv, row logic_reset) and the logic bench's resets mid-search (row logic_bench)
   * - R6
     - Gain chain 2-3x short of 11 mV/fC
     - high
     - Preamp at 2.6 mV/fC (Cf 0.43 pF); DA2 and DA3 gains set by rppd ratios
     - pulse bench (row sensitivity)
   * - R7
     - Sensitivity spread wider than the 8.8-13.2 mV/fC window
     - high
     - Gains are rppd ratios and time constants rppd x cmim products; target 10.8 at tt
     - pulse bench at every corner; core configuration on the extracted core (row core_sensitivity)
   * - R8
     - An inverted chain passes on an unsigned peak; its trailing lobe still crosses a threshold
     - high
     - Signs fixed end to end; signed leading peak that fails on a larger negative lobe; COMP must rise
       within 22 ns of the injection
     - test_inverted_chain_fails_with_a_clear_error; channel bench
   * - R9
     - Calibration decisions see the whole chain's noise (about 4 LSB rms)
     - high
     - CAL shorts DA3's inputs, so only DA3, DA4 and the comparator are seen
     - noise bench, cal_noise_fc, an estimate from .noise
   * - R10
     - 14 ns of peaking at tt falls below 12 ns at ff_cold; recovery depends on DA2's pole
     - medium
     - Peaking and DA2's pole re-chosen with the recovery (see R22, R26)
     - pulse and recovery benches at every corner
   * - R11
     - The dummy input floats at DC: singular matrix
     - high
     - 10 Mohm DC path (see R15 for its place)
     - every bench's operating point
   * - R12
     - Supply current counted one supply
     - medium
     - idd_ma is VDDA plus VDDD from a transient
     - supply bench (row supply_current)
   * - R13
     - The preamp's series noise into the 380 ohm source was under-budgeted
     - high
     - en budget 0.8 nV/rtHz; see R16 for what set the ENC
     - noise bench at every corner (row enc)

2. Review of the first build
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - calib bench, tt, seed 9: the CAL short moved DA3's offset, residual 0.57 fC
     - high
     - DA3's tails lengthened, then cascoded (R24)
     - calib bench, 10 seeds at every corner; trim bench (row cal_shift)
   * - R15
     - The dummy's 10 Mohm to ground held PD 30 mV off for milliseconds after power-up
     - medium
     - The resistor sits across the dummy's coupling capacitor
     - startup bench, PA - PD within 2 mV
   * - R16
     - noise bench, ss_hot: 1.60 fC, 63% of it from the preamp's PMOS gate lines
     - high
     - The gate reference runs at 80 uA into a hold capacitor and one rppd-cmim section; the bias
       block's mirrors are degenerated (see F5 for a side effect)
     - noise bench at every corner, with the three largest contributors and the bias lines' share
       (rows enc, noise_bias_share)
   * - R17
     - -800 fC makes COMP fire again 550-800 ns later
     - high
     - The power-up clamp's gate follows FEEDBACK through 0.1 us, so an overload leaves it off and the
       excess charge leaves through the termination; a replica-referenced limiter caps the preamp's
       output; the booster recovers faster
     - overload bench at every corner (rows overload_one_pulse, overload_recovered,
       overload_largest_charge)
   * - R18
     - DA2's tails at 0.025-0.13 V above Vdsat at fast corners and crossings
     - medium
     - DA2's tails 128/1 um; DA3's input pair and cascodes widened for its cascoded tails
     - margins bench at every corner (row saturation_margin); crossings run
   * - R19
     - The preamp's booster and the bias block's DAC-current loop have no stability figure
     - medium
     - Both opened in the loops bench. The DAC loop read 15 deg and was compensated again (Miller
       capacitor with a zero resistor, pair at 2.5 uA)
     - loops bench at every corner (rows preamp_stability, dac_loop_stability)
   * - R20
     - 177 CPU-minutes of sign-off, 80% in 44 calibration runs
     - medium
     - Calibration deck cut to the reset trip, the search, the residual trip and one pulse at a 10 ns
       step; everything else in the trim bench
     - .ci/run prints the elapsed time and the CPU-minutes of each bench
   * - R21
     - Four cases: a residual held only to a maximum passes a negative error; a DAC of half its unit
       current passes every row; a reset released with the supplies calibrates a moving chain; a
       comparator without hysteresis passes every bench
     - high
     - Residual as a magnitude with its signed value printed; trim bench measures the LSB, both range
       ends and the hysteresis at two IHYS currents; RSTN held 10 us after the supplies in the
       datasheet and every bench
     - test_calib (negative offsets, early release); trim bench rows trim_lsb_typical, trim_lsb,
       trim_range_*, hysteresis, hysteresis_growth; planted fault dac_resistor_length (half the
       unit current)
   * - R22
     - recovery bench: 2.11-2.98% of peak against 2%
     - high
     - Rf, the pole-zero network, an RC section before DA3 and DA3's constants chosen together,
       in the end against the worst of the four corners with a chain model fitted to the transistor
       waveforms (attempt 4): 1.86-1.95% on the extracted core
     - recovery bench at every corner and at the crossings; doc/failures.md records the attempts

3. Review of the revised plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - An LSB window of 0.254-0.30 fC cannot hold a sensitivity spread of 1.30
     - medium
     - LSB 0.25 fC +-5% at tt, 0.20-0.30 fC at every corner; the DAC's diode units set the step
     - trim bench (rows trim_lsb_typical, trim_lsb, trim_range_*)
   * - R24
     - The CAL short moves DA3's offset by up to 0.16 fC for a 2.5-sigma seed
     - high
     - DA3's tails cascoded
     - trim bench at 60 mV of DC difference at DA3's inputs (row cal_shift)
   * - R25
     - The power-up clamp conducts from about three times full scale; even a linear chain leaves a late
       lobe near 9 fC for 800 fC
     - high
     - As R17; each shaping candidate was judged on an 800 fC overload as well
     - overload bench at every corner, up to 25.6 pC
   * - R26
     - Recovery budgeted at the wrong peaking time
     - medium
     - Peaking about 15 ns at tt, judged at ss_hot
     - pulse and recovery benches at every corner
   * - R27
     - The calibration deck cannot set codes 0 and 63; a 10 us reset hold lengthens every seed's run
     - medium
     - Trim bench with the code and CAL from sources; the pre-trim trip taken during the reset hold
     - trim bench; calib bench

4. Findings of the second build
-------------------------------

Faults that showed up while this step was built and simulated. Each has its entry in
doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - loops bench, tt: DA3's common-mode loop at 47 deg once its tails were cascoded
     - medium
     - 2.4 pF on the tail gates
     - loops bench at every corner (row cmfb_stability)
   * - F2
     - Benches with the threshold at zero: the comparator sits at its trip point, and the channel's
       operating point converged or not by chance (failed at ff_cold and tt)
     - low
     - Every bench that solves an operating point holds a 10 fC threshold and sets the comparator's
       stages as nodes; the trim bench starts from one and drops it before its first sample
     - every bench at the four corners in the sign-off run
   * - F3
     - Core extracted: each resistor body is a net with only capacitance; the operating point failed
       at ff_cold
     - low
     - 100 Gohm from every node to ground in both configurations (1 Tohm at first, which still
       failed at the fs crossing; doc/failures.md, entry 42)
     - every bench at the four corners with the core extracted
   * - F4
     - Core extracted: the wiring costs 2.4% of the sensitivity (7% with the first drawing)
     - medium
     - Compact drawing with resistor sections beside their stage; the shaping keeps 3% of margin at
       ss_hot for the drawn core
     - pulse bench on the extracted core (rows sensitivity, core_sensitivity)
   * - F5
     - recovery bench, ss_hot: 3.8% once the preamp's gate line was filtered. The follower sink, on
       the same bias input as the gate line's reference, coupled FEEDBACK into the filter, which spread
       it over microseconds as a load-current error
     - high
     - The follower sinks take a bias input of their own (IBPAF, IBPDF)
     - recovery bench at every corner
   * - F6
     - trim bench, tt: LSB 0.264 fC, above 0.25 fC +-5%; the LSB follows 1/sensitivity, so it moves with
       every change of the shaping
     - medium
     - The DAC's diode units set the step, tuned after the shaping was fixed
     - trim bench at every corner; planted fault dac_resistor_length
   * - F7
     - trim bench: operating points against the code fell back on transient starts; the comparator's
       snap at a slow ramp's trip with hysteresis stopped gear integration
     - low
     - All states held in one transient; gear integration with 2 ns steps
     - trim bench at every corner and at the crossings
   * - F8
     - The planted half-step DAC made the trim bench stop (no value) instead of failing its row: the
       ramps of codes 0 and 63 were centred on the nominal step
     - medium
     - Those ramps span zero to twice the nominal range at the common slope
     - faults check (dac_resistor_length turns trim_lsb_typical to failing); test_trim
   * - F9
     - Whole CI 35 min on 8 cores, two thirds of each calibration run in the power-up
     - medium
     - Calibration deck at reltol 5e-4 (same kept codes, trips within 0.034 fC of 1e-4; 1e-3 stopped
       two seeds); the two configurations run side by side
     - .ci/run prints the elapsed time and each bench's CPU-minutes

5. Review of the built specification
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R28
     - The threshold pins compress above about 30 fC: at a 40 fC threshold a 32 fC pulse comes within
       15 mV of firing; DA4's gain from the threshold falls to 1.4 at 0.25-0.3 V and its common mode
       rises 0.2 V at ss_cold
     - high
     - DA4 redrawn as R39 gives it; a threshold bench with a row of the project's own
     - threshold bench at every corner (row threshold_ok), pulses at 0.95 and 1.05 of thresholds of
       0.1, 0.2 and 0.45 V; the former DA4 gives threshold_ok = 0 on it at tt and ss_cold
   * - R29
     - The drawn core came from a general placer and channel router; DA2's pole-zero nodes carried 249
       and 175 fF
     - medium
     - layout/core.py redrawn by hand: a placement table, mirrored wiring, ABBA over BAAB input pairs
       with dummies, interdigitated resistors, common-centroid capacitor arrays; the preamp drawn the
       same way; a symmetry bench
     - core and preamp configurations (DRC, LVS, extraction); symmetry bench (rows symmetry_core,
       symmetry_preamp); planted fault crossed_input_drains
   * - R30
     - The channel bench passes a COMP latched high; the startup bench reads a node drifting with a
       170 us time constant as settled
     - high
     - COMP must fall within 200 ns of the 30 fC pulse and stay low through every quiet window; each
       watched node is judged against the deck's own operating point
     - tests/test_channel.py, tests/test_startup.py, tests/test_supply.py (known answers, among them
       a latched COMP and a 170 us drift); channel and startup benches at every corner
   * - R31
     - A command bench accepts an operating point that fell back on a transient start
     - medium
     - ngspice's "Transient op started" fails a command bench's run as an error does; the startup
       bench refuses such a reference too
     - tests/test_deck.py, tests/test_startup.py
   * - R32
     - The threshold scan takes its noise from constants typed into the code
     - low
     - The scan runs .noise on the transistors at its corner in the same run
     - tests/test_sweeps.py (ENC from the same run's noise files); threshold_scan at tt
   * - R33
     - The datasheet cites a run that predates its code
     - low
     - Every figure of the datasheet and the README names the CI run of the commit it describes
     - datasheet section 6
   * - R34
     - An overload drives the preamp's clamp to 3.91 V drain-source at ff, bcs, -20 C, 3.6 V; nothing
       shows it
     - medium
     - The overload bench prints the largest drain-source and gate-source voltage of the preamp's
       devices, with rows below the breakdown with margin
     - overload bench at every corner (rows preamp_drain_source, at most 4.5 V, and
       preamp_gate_source, at most 3.6 V); tests/test_overload.py
   * - R39
     - With matched pairs on shared rppd loads a pair switches fully near 0.34 V, so DA4 cannot be linear
       to 0.45 V
     - high
     - PMOS sources beside 3 kohm loads carry most of the pair current, set by the common-mode loop;
       cascoded pairs on 345 uA tails switch fully near 0.9 V; the pins keep a scale of 1. DA4's gain
       falls to about 2.7 and its output common mode sits at 0.6 VDDA, so that both ends of a
       0.45 V threshold's swing stay in saturation at 3.0 V
     - threshold bench; trim, calib, margins and loops benches at every corner
   * - R40
     - The datasheet held DA4's old current and hysteresis, no temperature bound on the calibrated
       residual, no threshold for the largest single-pulse charge
     - low
     - Figures retaken from one CI run; residual and overload conditions stated
     - datasheet sections 5 and 6
   * - R41
     - Parts of the drawn core's DA3 input centroid and of the preamp's input row and clamp lie over
       20 um from a substrate tie (the kit's LU.b); signoff's DRC, with the kit's deck, judges LU.b
       only region by region and passes them
     - medium
     - A tie along each input centroid's row gap; ties in the preamp's input row and beside its
       clamp; `make layout` judges each part of N+Activ and fails beyond 20 um
     - make layout (farthest 19.00 um in the core, 18.83 um in the preamp); tests/test_latchup.py,
       with the planted tests/faults/no_gap_tie.patch

6. Figures
----------

The figures of the runs named above, at the four corners of the sign-off and at the crossings, are in
doc/datasheet.md, sections 6 and 7, each with the run that made it and whether the core was the
schematic or the extracted layout.
