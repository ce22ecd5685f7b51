# Review table

Each finding of the design reviews (doc/design_review.rst), with the test or run that covers it
and its latest result. Figures are schematic unless marked model; "the sign-off run" is
`.ci/run` on a fresh clone of ddfacf5 (2026-12-22, started 05:49), whose figures the README
tabulates.

| id | covered by | latest result |
|---|---|---|
| R1 | divider bench (`divider.ratio_error`, both N); loop `count_error` at both N | ratio error 0 at both N at 4.0 and 4.3 GHz at tt, slow and fast; count error 0 at both N at tt (loop bench run by hand at tt on 2026-12-22; the sign-off run's loop bench gave no figure, doc/notes/ci-time.md) (sign-off run) |
| R2 | model bench: closed-loop bandwidth and peaking at 1, 3 and 10 ps, k and f_z/f_bw at every corner and N | bandwidth 1.70..1.93 / 1.92..2.13 / 1.57..1.97 MHz and peaking at most 0.88 / 0.81 / 0.90 dB at tt / slow / fast over both N and 1, 3, 10 ps; k with memory 0.074..0.083, f_z/f_bw 0.07..0.12 (model, sign-off run) |
| R3 | phases bench (`phit_ns`, every `gap_ns`) at every corner | phiT 2.13 / 1.49 / 2.61 ns, least gap 0.47 / 0.64 / 0.34 ns at tt / slow / fast (sign-off run); the planted fault tests/faults/nonoverlap_gap_shorted.patch takes the least gap to 0.24 ns at tt and 0.17 ns at fast |
| R4 | tank bench (span, step ratios); model ramps from both ends at every corner | fine units of 0.85 / 0.80 / 0.94 MHz (tank, sign-off run); ramps: no loss of lock and fine codes within 29..68 % at every corner, both N and both directions (model, sign-off run) |
| R5 | block decks of the model (step against error up to +-2 ns, clip); settling run started 0.2 ns off | clip at 0.8 to 1.3 ns of error over the corners (blocks, hand runs of 2026-12-22); the settling run's step settles within the residual row (sign-off run) |
| R6 | bbflop bench (`resolved`, `clkq_ns` at 1 ps); RTL testbench (falling-edge capture, 1.5-cycle latency) | resolved at +-1 ps, clock-to-q 0.50 / 0.72 / 0.35 ns at tt / slow / fast (sign-off run); RTL testbenches 24 and 79 passed, 0 failed |
| R7 | spe bench (balance without mismatch at every corner, ten mismatch samples at tt) | balance +1.1 / +9.7 / +3.4 ps at tt / slow / fast with the whole controller in the settling deck; ten mismatch samples -1.5 to +4.0 ps (sign-off run) |
| R8 | loop bench run time | the loop bench took 59 minutes at tt run alone with three simulations at once (2026-12-22); in the sign-off run it gave no figure: its settling runs passed their own 40-minute time-out at tt and slow, and at fast it ran into sign-off's 90-minute time-out (doc/notes/ci-time.md); the time-outs are now longer, the bench runs six simulations at once and sign-off starts twelve runs at once, not yet checked by a whole run |
| R9 | transfer and phases benches at -40 C and 125 C at every corner; model ramps | open, comes with the drawn proportional path: the hold pole reaches 0.85 at slow and -40 C (blocks, hand run) and 0.89 to 0.97 at ss, 1.14 V, -40 C (doc/crossings.md); the model ramps that cross -40 C at slow hold lock (sign-off run) |
| R10 | divider rows `divider_ratio` (4.0, 4.3 GHz) and `divider_range` (3.6, 4.5 GHz); logic bench case top_band_start | tuning range narrowed to 3.61..4.27 GHz over the corners (tank, sign-off run); the divider still miscounts at slow at 3.6 GHz and 4.5 GHz (N = 31), ratio error at slow: no fb (N = 32) and 2 (N = 31) at 3.6 GHz, 1 (N = 31) at 4.5 GHz (sign-off run); two attempts recorded in doc/notes/divider-range.md; listed in signoff/pending. Logic bench top_band_start passes (model divider) |
| R11 | aim run for the preset code with fraction; `loop.open_drift_ps` held within +-1 ps by the row open_loop_drift; `loop.tencycle_model_pct` held within 30 % by the row tencycle_model | open-loop drift -0.15 / +0.19 ps a cycle at tt (loop bench by hand, 2026-12-22); preset codes 123.98 and 130.98 against the tank fit's 122.13 and 129.60; ten-cycle correction against the model's: transistors 46.3 / -58.4 ps, model 72.7 / -24.4 ps (57 / 58 %); model_error_pct 24.9 / 25.2 % (same hand run); the model's proportional-path offset comes from the block deck's stand-in detector (doc/notes/blocks-offset.md), listed in signoff/pending |
| R12 | the tree and CI time | one doc/ folder; README results from one run; benches only through `signoff sim` (hand-run scripts retired); the bench harness in benches/wakto, the loop model in model/; `make lock` and `make test` install the Python packages; CI of the sign-off run: over 120 minutes with the loop benches stopped on time-outs (see R8); the whole `.ci/run` is over the 80-minute aim and is an open point |
| S1 | logic bench, a ratio change each way | ratio_32_to_31 and ratio_31_to_32 pass: TRACK left for BAND_SEARCH within 4 cycles and relocked at the new ratio (model, sign-off run) |
| S2 | divider bench (`fb_duty_pct`); logic bench with TRACK entered from eight phases across the cycle | fb high 48.4 to 50.0 % of its period at both N, every corner (sign-off run); track_phase_0..7 pass (model, sign-off run) |
| S3 | logic bench, addr held at STATUS while lock is lost; planted fault tests/faults/lol_cleared_by_read.patch | lol_sticky passes; the planted fault fails it (hand runs; sign-off's fault check had not run when this table was written) |
| S4 | vco level with nested fine groups and repeated coarse units | no m= on any project subcircuit; the tank bench's step ratios in the level the loop decks include (sign-off run) |
| P1 | `loop.lock_flag` at every corner | 1 / 1 at tt, set at reference edge 194 of 250 (loop bench by hand); slow and fast not yet run with the whole controller; the settling run writes a 64-cycle acquisition and keeps the product's 32-cycle lock window, through the register port |
| P2 | model bench at 1, 3 and 10 ps with the rms error printed | rms error 0.74..0.88 / 1.75..1.80 / 5.58..5.63 ps at 1 / 3 / 10 ps over the corners (model, sign-off run) |
| P3 | R9 moved to the drawing of the proportional path | open with the layout |
| P4 | nested fine groups, complementary switches with half-size dummies | as S4; the proportional path keeps complementary switches with dummies |
| P5 | pytest of every new measurement | bandwidth and peaking of a known second-order transfer (a 10 log and the unity crossing fail), model error both ways, ramp extremes, lock and loss flags, garbled logs and parameter files; 121 tests pass in `.ci/run` (sign-off run's clone) |
