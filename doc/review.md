# Review table

Each finding of the design reviews (doc/design_review.rst), with the test or run that covers it
and its latest result. Figures are schematic unless marked model; "the sign-off run" is
`.ci/run` on a fresh clone of ddfacf5 (2026-12-22, started 05:49), whose figures the README
tabulates; later runs are named where they are used.

| id | covered by | latest result |
|---|---|---|
| R1 | divider bench (`divider.ratio_error`, both N); loop `count_error` at both N | ratio error 0 at both N at 4.0 and 4.3 GHz at tt, slow and fast; count error 0 at both N at tt (loop bench run by hand at tt on 2026-12-22; the sign-off run's loop bench gave no figure, doc/notes/ci-time.md) (sign-off run) |
| R2 | model bench: closed-loop bandwidth and peaking at 1, 3 and 10 ps, k and f_z/f_bw at every corner and N | bandwidth 1.70..1.93 / 1.92..2.13 / 1.57..1.97 MHz and peaking at most 0.88 / 0.81 / 0.90 dB at tt / slow / fast over both N and 1, 3, 10 ps; k with memory 0.074..0.083, f_z/f_bw 0.07..0.12 (model, sign-off run) |
| R3 | phases bench (`phit_ns`, every `gap_ns`) at every corner | phiT 2.13 / 1.49 / 2.61 ns, least gap 0.47 / 0.64 / 0.34 ns at tt / slow / fast (sign-off run); the planted fault tests/faults/nonoverlap_gap_shorted.patch takes the least gap to 0.24 ns at tt and 0.17 ns at fast |
| R4 | tank bench (span, step ratios); model ramps from both ends at every corner | fine units of 0.85 / 0.80 / 0.94 MHz (tank, sign-off run); ramps: no loss of lock and fine codes within 29..68 % at every corner, both N and both directions (model, sign-off run) |
| R5 | block decks of the model (step against error up to +-2 ns, clip); settling run started 0.2 ns off | clip at 0.8 to 1.3 ns of error over the corners (blocks, hand runs of 2026-12-22); the settling run's step settles within the residual row (sign-off run) |
| R6 | bbflop bench (`resolved`, `clkq_ns` at 1 ps); RTL testbench (falling-edge capture, 1.5-cycle latency) | resolved at +-1 ps, clock-to-q 0.50 / 0.72 / 0.35 ns at tt / slow / fast (sign-off run); RTL testbenches 24 and 79 passed, 0 failed |
| R7 | spe bench (balance without mismatch at every corner, ten mismatch samples at tt) | balance +1.1 / +9.7 / +3.4 ps at tt / slow / fast, samples -1.5 to +4.0 ps (sign-off run); with the x8 quarter of the acquisition phase +3.83 / +14.11 / -1.26 ps and samples -1.37 to +8.40 ps (CI run of a085826, 2026-12-22, schematic) |
| R8 | loop bench run time | the sign-off run of 399b46c (CI, 2026-12-22) finished every loop bench inside its time-outs, 90 minutes in all; the bench now runs 340-cycle settling runs and two aim runs a ratio, about 90 CPU-minutes a corner, and sign-off starts it twelve minutes in, behind the tank and spe runs (doc/notes/ci-time.md); open with R12 |
| R9 | transfer and phases benches at -40 C and 125 C at every corner; model ramps | open, comes with the drawn proportional path: the hold pole reaches 0.85 at slow and -40 C (blocks, hand run) and 0.89 to 0.97 at ss, 1.14 V, -40 C (doc/crossings.md); the model ramps that cross -40 C at slow hold lock (sign-off run) |
| R10 | divider rows `divider_ratio` (4.0, 4.3 GHz) and `divider_range` (3.6, 4.5 GHz); logic bench case top_band_start | tuning range narrowed to 3.61..4.27 GHz over the corners (tank, sign-off run); the divider miscounts at slow at 3.6 GHz and 4.5 GHz (sign-off run); attempt 3 (mc registered inside tspc23) counted right at every corner from 3.6 to 4.5 GHz in the divider bench (hand runs of 8d93cee) but stopped the operating point of the tank-level decks at tt in the CI run of a085826, and is not in the cells; three attempts recorded in doc/notes/divider-range.md, listed in signoff/pending. The divider bench runs to 60 ns, so its window holds four fb periods for every power-up phase. Logic bench top_band_start passes (model divider) |
| R11 | aim runs for the preset code with fraction (the second at the nearest integer code, on the whole deck's gain); `loop.open_drift_ps` held within +-1 ps by the row open_loop_drift; `loop.tencycle_model_pct` held within 30 % by the row tencycle_model | open drift +0.32 / +0.70 ps a cycle at slow (loop bench by hand, 5722ff7; -1.27 ps at fast, N = 31, in the CI run of 399b46c with one aim run); model_error_pct 7.9 / 8.4 % at slow with the block decks driven by the real detector (same hand run); ten-cycle correction 36.0 / -71.0 ps on transistors against the model's 39.4 / -67.3 ps started on the same code (9.6 / 5.1 %, the model rerun on that run's parameters); in the CI run of a085826 at slow 9.6 / 5.1 % and open drift +0.32 / +0.70 ps, and by hand at tt (aca9034) 5.8 / 7.2 % and -0.14 / +0.27 ps, model_error_pct 6.9 / 6.8 %; at fast (same CI run) 24.5 / 14.2 %, open drift +0.39 / +0.57 ps, model_error_pct 17.5 / 18.3 % |
| R12 | the tree and CI time | one doc/ folder; README results from one run; benches only through `signoff sim`; the bench harness in benches/wakto, the loop model in model/; `make lock` and `make test` install the Python packages; CI of 399b46c took 90 minutes (sign-off 86), over the 80-minute aim; open (doc/notes/ci-time.md) |
| S1 | logic bench, a ratio change each way | ratio_32_to_31 and ratio_31_to_32 pass: TRACK left for BAND_SEARCH within 4 cycles and relocked at the new ratio (model, sign-off run) |
| S2 | divider bench (`fb_duty_pct`); logic bench with TRACK entered from eight phases across the cycle | fb high 48.4 to 50.0 % of its period at both N, every corner (sign-off run); track_phase_0..7 pass (model, sign-off run) |
| S3 | logic bench, addr held at STATUS while lock is lost; planted fault tests/faults/lol_cleared_by_read.patch | lol_sticky passes; the planted fault fails it (hand runs; sign-off's fault check had not run when this table was written) |
| S4 | vco level with nested fine groups and repeated coarse units | no m= on any project subcircuit; the tank bench's step ratios in the level the loop decks include (sign-off run) |
| P1 | `loop.lock_flag` at every corner | 1 / 1 at tt and fast, 0 / 0 at slow in the CI run of 399b46c; after the x8 quarter and the start at the rest code with the 256-cycle acquisition, the slow settling runs set it at reference edge 322 (hand run, 2026-12-22); in the CI run of a085826 set at edge 322 at slow and fast at both ratios, and by hand at tt at edges 322 and 338 (N = 32 / 31) |
| P2 | model bench at 1, 3 and 10 ps with the rms error printed | rms error 0.74..0.88 / 1.75..1.80 / 5.58..5.63 ps at 1 / 3 / 10 ps over the corners (model, sign-off run) |
| P3 | R9 moved to the drawing of the proportional path | open with the layout |
| P4 | nested fine groups, complementary switches with half-size dummies | as S4; the proportional path keeps complementary switches with dummies |
| P5 | pytest of every new measurement | bandwidth and peaking of a known second-order transfer (a 10 log and the unity crossing fail), model error both ways, ramp extremes, lock and loss flags, garbled logs and parameter files; 121 tests pass in `.ci/run` (sign-off run's clone) |
