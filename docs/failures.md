# Medrik design failures

Each entry gives the symptom, its cause, the fix and the run that showed it. Runs named
`build/helper_*/NAME` are block-bench folders made by `python3 -m medrik.run`; they are not kept.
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
