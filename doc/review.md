# Review table

Each finding of the design reviews (doc/design_review.rst), with the test or run that covers it
and its latest result. Figures are schematic unless marked model; "the sign-off run" is
`.ci/run` on a fresh clone of 5955ce8 (2026-12-22, started 21:27), whose figures the README
tabulated then; later runs, the hand runs of 2026-12-23 and 24 among them, are named where they
are used.

| id | covered by | latest result |
|---|---|---|
| R1 | divider bench (`divider.ratio_error`, both N); loop `count_error` at both N | ratio error 0 at both N at 4.0 and 4.3 GHz at tt, slow and fast; count error 0 at both N at tt, slow and fast (sign-off run) |
| R2 | model bench: closed-loop bandwidth and peaking at 1, 3 and 10 ps, k and f_z/f_bw at every corner and N | bandwidth 1.90..2.09 / 2.04..2.26 / 1.75..2.08 MHz and peaking at most 0.79 / 0.75 / 1.29 dB at tt / slow / fast over both N and 1, 3, 10 ps; k 0.037..0.043 a cycle, hold pole 0.47..0.56 (model, sign-off run) |
| R3 | phases bench (`phit_ns`, every `gap_ns`) at every corner | phiT 2.13 / 1.49 / 2.61 ns, least gap 0.47 / 0.64 / 0.34 ns at tt / slow / fast (sign-off run); the planted fault tests/faults/nonoverlap_gap_shorted.patch takes the least gap to 0.24 ns at tt and 0.17 ns at fast |
| R4 | tank bench (span, step ratios); model ramps from both ends at every corner | fine units of 0.85 / 0.80 / 0.94 MHz (tank, sign-off run); ramps: no loss of lock and fine codes within 29..68 % at every corner, both N and both directions (model, sign-off run) |
| R5 | block decks of the model (step against error up to +-2 ns, clip); settling run started 0.2 ns off | clip at 0.8 to 1.3 ns of error over the corners (blocks, hand runs of 2026-12-22); the settling run's step settles within the residual row (sign-off run) |
| R6 | bbflop bench (`resolved`, `clkq_ns` at 1 ps); RTL testbench (falling-edge capture, 1.5-cycle latency) | resolved at +-1 ps, clock-to-q 0.50 / 0.72 / 0.35 ns at tt / slow / fast (sign-off run); RTL testbenches 24 and 79 passed, 0 failed |
| R7 | spe bench: the loop's balance (the bang-bang flop's half-early point) without mismatch at every corner, ten mismatch samples at tt and at slow | +1.34 / +2.12 / +1.64 ps at tt / slow / fast, samples -0.62 to +4.65 ps at tt and -0.88 to +6.36 ps at slow (CI run of 46c3a0c, 2026-12-24 01:49) |
| R8 | loop bench run time | every loop bench finished inside its time-outs in the sign-off run (tt 6337 s, slow 5901 s, fast 6697 s with 22 runs at once on eight cores) and in the CI run of ab88c7b (3539 / 2934 / 3864 s, every bench at once, the loop benches at nice 0 and the rest at nice 10); the bench costs 107 / 90 CPU-minutes at tt / slow (hand runs of ea87f3d, 141 / 124 before); in the CI run of fdcd3d2 2787 / 2689 / 2915 s; at tt on f8a99c6 95 CPU-minutes, of which the two settling runs about 38 and the ten-cycle chain about 57 (hand run, 2026-12-23 15:19); open with R12 (doc/notes/ci-time.md) |
| R9 | row hold_pole: the transfer bench at -40 C and 125 C at every corner, at most 0.6; model, spe and loop benches on the mended cell | the PMOS that switch Cs in n-wells on vcm and the phiR pairs twice as wide (doc/notes/propath-cold-slow-switches.md): hold pole 0.52 / 0.56 at slow and -40 C (0.89 / 0.97 before), 0.33 to 0.37 at every other corner and end (`signoff sim signoff/wakto.toml transfer --corner tt,slow,fast --at temp=-40,125`, schematic, 2026-12-25 23:08); the loop rows in the next whole run |
| R10 | divider rows `divider_ratio`, `divider_range`, `divider_temperature` (-40..125 C at ss, 1.14 V); `make divider-sweep`; logic bench case top_band_start | mc registered in tspc23, mcb pulled up while rck is low: rows met (CI run of 84f10f0); sweep right to 4.45 GHz; 4.5 GHz, ss, 1.14 V, 0..80 C: N = 31 counts 32, a counter setup miss (divider_top) |
| R11 | aim runs for the preset code with fraction (the second at the nearest integer code, on the whole deck's gain); `loop.open_drift_ps` held within +-1 ps by the row open_loop_drift; `loop.tencycle_model_pct` held within 30 % by the row tencycle_model | open drift -0.14 / +0.27, +0.31 / +0.65 and +0.32 / +0.58 ps a cycle at tt / slow / fast; ten-cycle correction on transistors 46.3 / -58.5, 36.4 / -71.1 and 64.5 / -51.7 ps against the model started on the same code, 5.8 / 7.2, 7.8 / 5.2 and 24.8 / 14.6 % (sign-off run) |
| R12 | the tree and CI time | one doc/ folder; README results from one run (the sign-off run), with `scripts/results_table.py` printing sign-off's readings from a report; benches only through `signoff sim`; the bench harness in benches/wakto, the loop model in model/; `make lock` and `make test` install the Python packages. CI time: the sign-off run took 125 minutes (7488 s: unit tests and RTL testbenches about 5, the spec check 112, the faults 10) with 22 runs at once and the pump-mirror fault; the CI run of e369312 (twelve at once, no pump-mirror fault) 115 minutes; since then kit buffers only on controller outputs that drive a block, shorter aim runs, the tank bench four decks at once, loop benches first, the pump-mirror fault back: loop bench 107 / 90 CPU-minutes at tt / slow against 141 / 124 (hand runs of ea87f3d); the CI run of ab88c7b took 93 minutes with the three faults (spec check 5054 s, faults 525 s), over the 80-minute aim; the CI run of fdcd3d2 (CPU-time limits, the whole deck at xtrtol 7) took 79.5 minutes (spec check 4276 s, faults 491 s, three faults caught), under the aim with no margin; the landing of f8a99c6 76 minutes; a fresh clone of 8eaa7aa (same product files) 102.5 minutes with the machine 35 to 57 % slower on the same decks; listed (doc/notes/ci-time.md, doc/notes/xspice-trtol.md) |
| S1 | logic bench, a ratio change each way | ratio_32_to_31 and ratio_31_to_32 pass: TRACK left for BAND_SEARCH within 4 cycles and relocked at the new ratio (model, sign-off run) |
| S2 | divider bench (`fb_duty_pct`); logic bench with TRACK entered from eight phases across the cycle | fb high 48.4 to 50.0 % of its period at both N, every corner; track_phase_0..7 pass (model, sign-off run). They failed at 3.5 ns off in the CI run of f09d397 after the x8 quarter of the acquisition phase, and pass since the x8 step on a run of 512 equal signs (doc/notes/logic-track-phase.md) |
| S3 | logic bench, addr held at STATUS while lock is lost; planted fault tests/faults/lol_cleared_by_read.patch | lol_sticky passes; the planted fault fails logic_bench (1 case) in the sign-off run's fault check |
| S4 | vco level: fine bits and coarse switches as the unit's kit devices at m = 2^k, every coarse unit's cmim pair its own instance; tank bench step ratios | no m= on any project subcircuit (the unit cells take a units parameter that they pass to their kit devices' m); coarse step ratios 2.006 to 2.060, fine 1.972 to 2.035 at tt (tank bench, 9251ce1) |
| P1 | `loop.lock_flag` at every corner; controller testbench case of lock inside the acquisition phase | 1 / 1 at tt, slow and fast, set at reference edges 114 / 98, 194 / 114 and 114 / 146 (N = 32 / 31) with the settling run started at the rest code, the product's 256-cycle acquisition and 16-cycle lock windows, which now run from the start of tracking; the run ends 100 cycles after lock (fresh-clone run of 9aa0459; doc/notes/lock-in-acquisition.md). Before 9aa0459 the windows started after the acquisition phase and lock set at edge 322 |
| P2 | model bench at 1, 3 and 10 ps with the rms error printed | rms error 0.73..0.93 / 1.74..1.79 / 5.52..5.59 ps at 1 / 3 / 10 ps over the corners (model, sign-off run) |
| P3 | R9 moved to the drawing of the proportional path | R9 made in the cells ahead of the drawing, so the drawing starts from the mended switches (row hold_pole) |
| P4 | fine and coarse groups as the unit's kit devices at m = 2^k (R13), complementary switches with half-size dummies | as S4; the proportional path keeps complementary switches with dummies |
| P5 | pytest of every new measurement | bandwidth and peaking of a known second-order transfer (a 10 log and the unity crossing fail), model error both ways, ramp extremes, lock and loss flags, garbled logs and parameter files; 121 tests pass in `.ci/run` (sign-off run's clone) |
| R13 | tank bench at tt before and after the groups; each bench's CPU-minutes; CI time | tank figures equal to every printed digit, 1174 -> 238 CPU-s; loop bench at tt 5719 -> 4267 CPU-s with its figures as before but the N = 32 residual (4.30 -> 3.30 ps); sign-off still about 590 CPU-minutes with the spe bench's 23 balance runs, over the 360 aim; the CI run of 46c3a0c took 85 minutes, that of 67f1f53 (every run at once, the pump-mirror fault on a typical-corner row) 76 minutes (doc/notes/ci-time.md); open, listed as ci_time |
| R14 | spe bench from the rest code, ended by the balance monitor once the mean code holds over two limit cycles; spe_convergence bench at slow; row static_phase_error_slow_mismatch | slow: +2.12 ps, and +1.69 to +2.01 ps from the fit's code, with no pull, after the product's 256-cycle acquisition and at KI 32, largest difference 0.42 ps (hand run of 46c3a0c, 2026-12-24); before: +14.18 ps at slow where the locked loop balanced at +2.04 ps (CI run of fdcd3d2); doc/notes/spe-balance.md |
| R15 | phases bench with the reference's high time as a deck parameter and phiP's lead, with the timing | open: the two rising-edge frames tried on branches that were never merged and no longer exist; a frame must fall within 3.82 to 4.10 ns of the rising edge at every corner and at ss, 1.14 V, -40 C, from the phases bench at 50 % (schematic, 2026-12-25 22:50 to 23:00, doc/notes/propath-rising-edge.md); listed as propath_rising_edge |
| R16 | row hold_pole; model bench at fast, both N | the switches mended by n-wells on vcm and wider phiR pairs, not by a wider phiT pair, so the vh step per ps at -40 C and fast moved from 25.7 / -20.3 to 24.7 / -19.7 mV at +-100 ps; model bench at fast on the mended cell: bandwidth 1.78 to 2.00 MHz and peaking at most 0.79 dB over both N and 1, 3 and 10 ps (`signoff sim signoff/wakto.toml model --corner fast`, schematic, 2026-12-25 23:10 to 23:24) |
| R17 | model/typical.params generated by model/typical_params.py from the model bench at tt on 9251ce1; logic bench | 16 cases pass, failures 0, reset_unknowns 0 on the generated file; the generator's tests pass |
| R24 | each command bench's CPU-minutes at each corner in the whole `.ci/run`; the loop bench at tt alone and in the whole run; the whole `.ci/run` on a fresh clone (doc/notes/ci-time.md) | `.ci/run` of 84f10f0 (2026-12-28 01:30, idle machine): SIGNOFF PASS, 4819 s after the installs (spec check 4430 s, faults 385 s); command benches 470.5 CPU-minutes, the loop benches 62.6 / 60.3 / 69.8 at tt / slow / fast. The 60-minute bound and the 300 CPU-minute budget are missed |
| R25 | phases bench at 40, 50 and 60 % at every corner and crossing, with the drawn wire loads in the schematic, on the cell with two sampling halves | open in the cells. The two-half cell (commits c9c7161 and 6dc93e7, doc/notes/propath-halves.md) gave phiT at least 1.48 ns, phiP's lead at least 1.29 ns, least gap 0.28 ns and one pump phase across each edge at every corner and duty (fresh-clone run of 113856f), and phiT 1.29 ns and the lead 0.87 ns at the worst crossings (hand runs, schematic, 2026-12-26 14:00 to 14:10); it is not in the cells, as its whole run took 6473 s of spec check. A second build with lighter phase gates and drivers (279 MOS, commit 07861b0, doc/notes/propath-halves-clock.md) met the same rows: phiT at least 1.44 ns, lead at least 1.03 ns, least gap 0.32 ns at the corners, phiT 1.23 ns and lead 0.61 ns at the worst crossings (hand runs, 2026-12-26 19:20 to 19:25); not in the cells either, as its loop bench cost as much. A third build with true single-phase flops of the cell's own (223 MOS, commit e9cfa54, doc/notes/propath-halves-clock.md) met every phase row at every corner and duty (phiT at least 1.60 ns, lead at least 1.30 ns, least gap 0.29 ns) and gave phiT 1.19 ns at ss_passive_bcs and the lead 0.66 ns at slow_cold (hand runs, 2026-12-27 02:17 to 02:21); its fresh-clone run of 03:18 had not ended 95 minutes in |
| R26 | transfer bench's remnant two cycles after a lone step, on the two-half cell | each half's reset kept under 0.1 % of what its capacitor held; the remnant figure read 0.71 to 2.88 % from vcm and the pump's source nodes (doc/notes/propath-remnant.md); the hold pole 0.33 to 0.39 everywhere; not in the cells. On the second build (07861b0) the remnant read 1.09 to 2.73 % with vh read as it stands; a second attempt on sn's cmim (60 and 80 fF) traded one sign against the other (doc/notes/propath-remnant.md) |
| R27 | one-phiP figure and the planted toggle on the frame's rise, on the two-half cell | one_phip 1 at every corner and duty; the planted toggle gave 0 at tt and fast (doc/notes/propath-one-phip-window.md); not in the cells. On the second build the figure read up to refd2, and the planted toggle gave 0 at tt, slow and fast at every duty (19:25) |
| R28 | spur bench: an even window, each tone (fref/2 and the harmonics of fref) at its own offset, the largest as ref_spur_dbc; ten mismatch samples at tt and at slow (row ref_spur_mismatch_slow); tests/test_spur.py | on the cells: -69.74 dBc at tt, -69.18 dBc at slow and -59.33 dBc at fast, the fref tone; ten mismatch samples at slow -70.83 to -67.97 dBc (`signoff sim signoff/wakto.toml spur --corner tt,fast --samples 0` and `--corner slow`, schematic, 2026-12-26 16:06 to 16:14) |
| R29 | each bench's CPU-minutes at each corner in a fresh-clone run of the change | the two-half cell's fresh-clone run of 113856f: loop 115.6 / 108.3 / 119.6, spe 16.1 / 9.9 / 14.4 and 9.4 to 18.6 a sample, model 28.2 / 28.3 / 27.8, tank 5.0 / 5.6 / 6.6 CPU-minutes at tt / slow / fast, spec check 6473 s; too close to CI's bound, so not in the cells (doc/notes/propath-halves.md). The second build (07861b0): loop 114.0 / 109.4 / 116.9 CPU-minutes at tt / slow / fast in a crowded hand run (19:28 to 20:30), as much as the first; the cost is per time point, with 434 MOS in the settling deck against 333 (doc/notes/ci-time.md). The third build (e9cfa54): a settling deck's first 40 cycles cost 1.08 times the single capacitor's side by side (1.41 with the kit flip-flops); its fresh-clone run (03:18) had not ended 95 minutes in, on a day the machine ran 1.25 to 1.6 times slower on whole-IP decks (doc/notes/ci-time.md) |
| R30 | tank bench, model fit, jitter decks on the bias cell; tank at corners and crossings; aim runs print preset against fit | tail from two shares, x1.23 over -40..125 C; least swing 0.818 V (slow); model rows met (doc/notes/oscillator-tail-bias.md) |
| P6 | datasheet rows static_phase_error and static_phase_error_mismatch; doc/pfd.md; doc/crossings.md | the datasheet and pfd.md say the spe deck's fb comes from a kit buffer, not the counter's output stage; the slow mismatch claim from the xtrtol 7 deck gives way to the sweep's -0.88 to +6.36 ps |
