# Wakto

Wakto is a 4 GHz clock-generator PLL for a system-on-chip on IHP SG13G2, built from sg13_lv
devices on a 1.2 V supply (5 % either way) over a junction range of -40 to 125 C. A 125 MHz
reference and a divide ratio of 31 or 32 give 3.875 or 4.000 GHz with a loop bandwidth of 2 MHz.
It is a hybrid loop. A sampled analog proportional path sets the bandwidth: a source-switched
charge pump dumps the detector's pulse onto a sampling capacitor, and a non-overlapping two-phase
clock moves that charge by bottom-plate sampling onto the hold node of the proportional varactor,
then resets the sampling capacitor. A digital integral path accumulates the bang-bang sign and
drives a fine capacitor bank through a first-order sigma-delta modulator. A controller on the
reference clock starts the loop, finds the coarse band and fine code by frequency counts, tracks,
reports lock, loss of lock and calibration failure, and holds a small register block
(doc/controller.md).

```
 ref_in 125M ->[refbuf]--ref--+-----------------------------+---------------+
                              |                             |               |
                            [pfd]--up/dn-->[propath: pump -> Cs ==phiT==> Ch]--vh-->(pvar)
                              ^        phiP/phiT/phiR from ref (RC + Schmitt)    ^      |
                              |                                          pp_en  |      v
   fb <--[counter]<--[tspc23]<---------- [vco: coil + core + coarse 5b + fine 255+1 + pvar] --> [outbuf] -> clk_out
    |  \-->[bbflop: D=fb, CK=ref]--early--+                  ^ coarse[4:0], fine[7:0], dith
    |                                     v                  |
    +--------------------------------> [controller (SystemVerilog, ref clock): sequencer, band and
                                        fine search, integral path + sigma-delta, lock detector,
                                        registers addr/wdata/we/rdata] --> ndiv31, pp_en, vco_en
 [bias: constant-gm on rppd] -> pump reference, oscillator tail, vcm (0.6 V)
```

## Results

Every figure below comes from one run: `.ci/run` on a fresh clone of commit ddfacf5, started
2026-12-22 at 05:49 (one thread a simulation, `signoff run signoff/wakto.toml`). Transistor rows
are schematic (kit devices with junction areas and estimated wire loads; nothing is drawn or
extracted yet); model rows are the real-number loop model with parameters measured from the
schematic blocks at each corner. Corners: tt (1.2 V, 27 C); slow (ss, 1.14 V, 125 C, passives
wcs); fast (ff, 1.26 V, -40 C, passives bcs). Where a row prints one value for each divide ratio,
the table gives N = 32 / 31.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| tuning_low | tank.fmin_ghz (schematic) | <= 3.86 GHz | 3.661 | 3.685 | 3.611 | met |
| tuning_high | tank.fmax_ghz (schematic) | >= 4.04 GHz | 4.215 | 4.271 | 4.137 | met |
| band_overlap | tank.overlap_frac (schematic) | >= 0.3334 | 0.954 | 0.944 | 0.965 | met |
| static_phase_error | spe.phase_error_ps (schematic) | within 20 ps | +1.1 | +9.7 | +3.4 | met |
| static_phase_error_mismatch | spe.phase_error_ps, 10 samples at tt (schematic) | within 20 ps | -1.5 to +4.0 | | | met |
| bandwidth | model.bw_mhz at 1 / 3 / 10 ps (model) | 1.4..2.8 MHz | 1.70..1.93 | 1.92..2.13 | 1.57..1.97 | met |
| peaking | model.peaking_db (model) | <= 1.5 dB | 0.88 | 0.81 | 0.90 | met |
| ramp_lock | model.ramp_lol, both ends, both N (model) | 0 | 0 | 0 | 0 | met |
| ramp_fine_low, ramp_fine_high | model fine code during the ramps (model) | 5..95 % | 34.9..62.4 | 29.4..67.5 | 42.0..55.3 | met |
| calibration_failure | model.calfail_flag (model) | 1 | 1 | 1 | 1 | met |
| power | loop.power_mw, ten-cycle run (schematic) | <= 30 mW | 6.94 / 6.90 (a) | | | met (a) |
| lock_typical, lock | loop.residual_ps, last 100 of 250 settling cycles (schematic) | <= 20 ps | 3.10 / 2.55 (a) | (b) | (b) | met at tt (a) |
| count_typical, count | loop.count_error, ten-cycle run (schematic) | 0 | 0 / 0 (a) | (b) | (b) | met at tt (a) |
| correction_typical, correction | loop.correction_sign, ten-cycle run (schematic) | 1 | 1 / 1 (a) | (b) | (b) | met at tt (a) |
| lock_flag | loop.lock_flag, settling run (schematic, controller in d_cosim) | 1 | 1 / 1 (a) | (b) | (b) | met at tt (a) |
| model_agreement | loop.model_error_pct (model against schematic) | <= 20 % | 24.9 / 25.2 (a) | (b) | (b) | missed, open |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns (RTL around the model) | 0 | 0, 0 | | | met |
| jitter | model.jitter_ps | <= 1.5 ps | | | | not built |
| ref_spur | spur.ref_spur_dbc | <= -40 dBc | | | | not built |
| flow rows | flow | | | | | not built |

Project rows for the plan's block budgets, same run (schematic):

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| divider_ratio | divider.ratio_error, N = 32 and 31, 4.0 and 4.3 GHz | 0 | 0 | 0 | 0 | met |
| divider_range | divider.ratio_error at 3.6 and 4.5 GHz | 0 | 0 | no fb at 3.6 GHz (N = 32), 2 (N = 31); 1 at 4.5 GHz (N = 31) | 0 | missed at slow, open |
| feedback_duty | divider.fb_duty_pct at 4 GHz | 40..60 % | 48.4..50.0 | 48.4..50.0 | 48.4..50.0 | met |
| transfer_width | phases.phit_ns | >= 1.2 ns | 2.13 | 1.49 | 2.61 | met |
| phase_gaps | phases.gap_ns (least) | >= 0.25 ns | 0.47 | 0.64 | 0.34 | met |
| bbflop_resolution | bbflop.resolved at +-1 ps | 1 | 1 | 1 | 1 | met |
| bbflop_clock_to_q | bbflop.clkq_ns (worst) | <= 3.5 ns | 0.50 | 0.72 | 0.35 | met |
| pump_reference | bias.iref_ua | 18..22 uA | 19.76 | 18.66 | 20.71 | met |
| clock_duty | tank.clk_duty_pct | 45..55 % | 50.6 | 52.8 | 50.1 | met |
| open_loop_drift | loop.open_drift_ps, ten-cycle open run | within 1 ps | -0.15 / +0.19 (a) | (b) | (b) | met at tt (a) |
| tencycle_model | loop.tencycle_model_pct | <= 30 % | 57.1 / 58.3 (a) | (b) | (b) | missed, open |

(a) The loop bench gave no figure in that run: at tt and slow its settling run passed its own
40-minute time-out while the rest of sign-off shared the machine, and at fast it ran into
sign-off's 90-minute time-out (doc/notes/ci-time.md). The tt figures are from `signoff sim
signoff/wakto.toml loop --corner tt` on 2026-12-22, 04:39 to 05:38, with the bench code of commit
09a8fcb and the narrowed oscillator cells of e2a9cee (schematic). (b) The loop bench has not yet
given a figure at slow or fast with the whole controller in its decks; the earlier loop (integral
path alone) held lock, count and correction at both corners (doc/notes/loop-*.md).

Other figures of the same run: Kvp 104.5 / 110.2 / 101.5 MHz/V and Kf 0.85 / 0.80 / 0.94 MHz
(tank, tt / slow / fast); least tank swing 0.99 / 0.80 / 1.10 V; loop gain k 0.037..0.041 a cycle,
0.074..0.083 with the hold node's memory, hold pole 0.48..0.55 (model bench). Three planted faults
(tests/faults/) were run against the rows they aim at: the gap fault fails phase_gaps at tt (0.24 ns) and fast (0.17 ns), the loss-of-lock fault fails the logic bench's lol_sticky case, and the halved pump mirror takes the model's bandwidth to 1.22 MHz at tt (hand runs of 2026-12-22). The first two are [[fault]] entries of sign-off; the pump-mirror fault reruns the model bench at every corner and is kept out of CI's time for now (signoff/pending).

After that run, later commits shortened the spe bench to a balance over the last 40 of 110
cycles, let sign-off start twelve runs at once and the loop bench six simulations, and raised the
benches' time-outs (doc/notes/ci-time.md). The sign-off run of 399b46c (CI, 2026-12-22, 90
minutes) then met every loop row at tt and fast but lock_flag at slow (0 / 0), and open_loop_drift
missed at fast (-1.27 ps a cycle, N = 31). Since then (commits a188c3b to the present):

- the controller's acquisition phase runs x64 for three quarters and x8 for its last quarter
  (doc/controller.md), and the settling run starts at the loop's rest code with the product's
  256-cycle acquisition and 16-cycle lock windows, 340 cycles (doc/notes/loop-lock-slow.md): at slow
  its two settling runs alone set the lock flag at reference edge 322 at both ratios (hand run,
  2026-12-22, schematic);
- the ten-cycle run's preset comes from a second aim run at the nearest integer code, so the fine
  gain is read on the whole deck: open drift +0.32 / +0.70 ps a cycle at slow (loop bench by hand,
  commit 5722ff7, schematic);
- the model's block decks drive the pump from the real detector: pp_offset -1.16 mV at tt, 27 C
  in place of +8.9 mV, and the model bench meets bandwidth (1.75..2.26 MHz), peaking (at most
  1.33 dB), ramps and calibration failure at tt, slow and fast (model bench by hand, commit b2aaa1c,
  model); model_error_pct 7.9 / 8.4 % at slow (loop bench by hand, 5722ff7), and the ten-cycle
  correction against the model's started on the same code 9.6 / 5.1 % at slow (model rerun on that
  run's parameters);
- the spe bench, with the controller's new acquisition, reads +3.83 / +14.11 / -1.26 ps at tt /
  slow / fast and -1.37 to +8.40 ps over its ten mismatch samples (CI run of a085826, 2026-12-22,
  schematic);
- the divider's third attempt (mc registered inside tspc23) counted right from 3.6 to 4.5 GHz at
  every corner in its bench but stopped the operating point of the tank-level decks at tt in the
  CI run of a085826, so it is not in the cells (doc/notes/divider-range.md).

The CI run of a085826 (fresh clone, started 15:50) therefore gave no tank, model or tt loop
figures. Its slow loop bench (cells of a085826, whose ten-cycle decks carried the attempt-3 tspc23)
met every loop row: residual 3.96 / 2.68 ps, lock_flag 1 / 1 (set at edge 322), count 0, correction
1, power 5.72 / 5.70 mW, open drift +0.32 / +0.70 ps a cycle, model_error_pct 7.7 / 8.4 %,
tencycle_model_pct 9.6 / 5.1 % (N = 32 / 31, schematic). Its fast loop bench met every row too: residual
3.40 / 2.58 ps, lock_flag 1 / 1 (edge 322), count 0, correction 1, power 8.30 / 8.24 mW, open drift
+0.39 / +0.57 ps a cycle, model_error_pct 17.5 / 18.3 %, tencycle_model_pct 24.5 / 14.2 %. The tt loop bench by hand on the cells in use (`signoff sim
signoff/wakto.toml loop --corner tt`, commit aca9034, 2026-12-22 16:17 to 17:25, schematic) met every
row: residual 3.15 / 2.79 ps, lock_flag 1 / 1, count 0, correction 1, power 6.94 / 6.90 mW, open
drift -0.14 / +0.27 ps a cycle, model_error_pct 6.9 / 6.8 %, tencycle_model_pct 5.8 / 7.2 %. No
whole sign-off run has been made on the present commit.

Plots (schematic): `doc/plots/tuning_tt.png`, `tuning_slow.png`, `tuning_fast.png` (every band
with the fine bank at both ends, tank bench), `doc/plots/lock_tt.png` (an earlier loop, integral path alone) and the block plots in `doc/plots/` named
in each block's datasheet.

Open items, all listed in `signoff/pending`: the divider's range at the slow corner (R10, three
attempts), the jitter estimate, the reference-spur bench, the drawn proportional path and its fault
(R9), the pump-mirror fault as a sign-off entry (CI time), the controller's flow, the IP datasheet,
and the crossings that the pump reference, the proportional path and the tank bench at slow_cold
miss (doc/crossings.md). CI's time is over the 80-minute aim (doc/notes/ci-time.md).

## Set-up

The project needs the machine's EDA tools (ngspice 45 with XSPICE d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`, which judges every
figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make lock     # the loop bench at the typical corner (settling run, ten-cycle run, model beside them)
make test     # unit tests, the RTL testbenches, then signoff run signoff/wakto.toml (what .ci/run calls)
```

Both targets install the Python packages of `requirements.txt` first. One bench at one corner:
`make bench B=divider CORNER=slow` (benches: tank, divider, phases, bbflop, bias, spe, model,
logic, loop, and the unjudged transfer, pfd and bbflop_acq). The crossings of the corners run by
hand with `signoff sim benches/crossings.toml BENCH --corner NAME` (doc/crossings.md).

## Layout of the repository

| folder | what it holds |
|---|---|
| cells/ | one SPICE subcircuit a block; `vco`, `divider` and `wakto` are the levels above the leaves |
| rtl/ | the controller in SystemVerilog (sequencer, searches, feedback counter, lock detector, registers, integral path), its d_cosim wrapper and testbenches |
| model/ | the real-number loop model in SystemVerilog around the controller's RTL, the logic bench and the typical parameters |
| benches/ | ngspice decks, the tank bench script, the crossing corners, and `wakto/`: the Python that runs ngspice and the model for the spe, loop, model and logic benches, with its measurements |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design reviews and the review table, block datasheets, the model, the crossings, design notes, plots |
| tests/ | unit tests of the project's own measurement code; cases in tests/cases, planted faults in tests/faults |
