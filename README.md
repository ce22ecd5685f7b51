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

Every figure below comes from one run: `.ci/run` on a fresh clone of commit fdcd3d2, started
2026-12-23 at 09:32 (empty HOME, `signoff run -j 22 signoff/wakto.toml`, one thread a
simulation); sign-off's own readings of it are printed by `scripts/results_table.py`. Transistor rows are
schematic (kit devices with junction areas and estimated wire loads; nothing is drawn or extracted
yet); model rows are the real-number loop model with parameters measured from the schematic blocks
at each corner. Corners: tt (1.2 V, 27 C); slow (ss, 1.14 V, 125 C, passives wcs); fast (ff,
1.26 V, -40 C, passives bcs). Where a row prints a value for each divide ratio, the table gives
N = 32 / 31. The spec check ended OPEN: every row was met but those listed in signoff/pending.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| tuning_low | tank.fmin_ghz (schematic) | <= 3.86 GHz | 3.661 | 3.685 | 3.611 | met |
| tuning_high | tank.fmax_ghz (schematic) | >= 4.04 GHz | 4.215 | 4.271 | 4.137 | met |
| band_overlap | tank.overlap_frac (schematic) | >= 0.3334 | 0.954 | 0.944 | 0.965 | met |
| static_phase_error | spe.phase_error_ps (schematic) | within 20 ps | +2.87 | +14.18 | -1.13 | met |
| static_phase_error_mismatch | spe.phase_error_ps, 10 samples at tt (schematic) | within 20 ps | -1.38 to +8.52 | | | met |
| bandwidth | model.bw_mhz at 1 / 3 / 10 ps, both N (model) | 1.4..2.8 MHz | 1.90..2.09 | 2.04..2.26 | 1.75..2.08 | met |
| peaking | model.peaking_db (model) | <= 1.5 dB | 0.79 | 0.75 | 1.29 | met |
| ramp_lock | model.ramp_lol, both ends, both N (model) | 0 | 0 | 0 | 0 | met |
| ramp_fine_low, ramp_fine_high | model fine code during the ramps (model) | 5..95 % | 35.7..63.1 | 31.0..68.6 | 42.4..55.7 | met |
| calibration_failure | model.calfail_flag (model) | 1 | 1 | 1 | 1 | met |
| power | loop.power_mw, ten-cycle run (schematic) | <= 30 mW | 6.94 / 6.90 | 5.62 / 5.59 | 8.17 / 8.10 | met (judged at tt) |
| lock_typical, lock | loop.residual_ps, last 100 of 340 settling cycles (schematic) | <= 20 ps | 4.30 / 3.90 | 3.98 / 3.45 | 2.39 / 2.58 | met |
| count_typical, count | loop.count_error, ten-cycle run (schematic) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| correction_typical, correction | loop.correction_sign, ten-cycle run (schematic) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | met |
| lock_flag | loop.lock_flag, settling run (schematic, controller in d_cosim) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | met |
| model_agreement | loop.model_error_pct (model against schematic) | <= 20 % | 6.9 / 7.5 | 7.1 / 7.2 | 17.4 / 18.4 | met |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns (RTL around the model) | 0 | 0, 0 | | | met |
| jitter | model.jitter_ps | <= 1.5 ps | | | | not built |
| ref_spur | spur.ref_spur_dbc | <= -40 dBc | | | | not built |
| flow rows | flow | | | | | not built |

Project rows for the plan's block budgets, same run (schematic):

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| divider_ratio | divider.ratio_error, N = 32 and 31, 4.0 and 4.3 GHz | 0 | 0 | 0 | 0 | met |
| divider_range | divider.ratio_error at 3.6 and 4.5 GHz, N = 32 / 31 | 0 | 0 | 2 / 2 at 3.6 GHz, 0 / 1 at 4.5 GHz | 0 | missed at slow, three attempts, open |
| feedback_duty | divider.fb_duty_pct at 4 GHz | 40..60 % | 48.4..50.0 | 48.4..50.0 | 48.4..50.0 | met |
| transfer_width | phases.phit_ns | >= 1.2 ns | 2.13 | 1.49 | 2.61 | met |
| phase_gaps | phases.gap_ns (least) | >= 0.25 ns | 0.47 | 0.64 | 0.34 | met |
| bbflop_resolution | bbflop.resolved at +-1 ps | 1 | 1 | 1 | 1 | met |
| bbflop_clock_to_q | bbflop.clkq_ns (worst) | <= 3.5 ns | 0.50 | 0.72 | 0.35 | met |
| pump_reference | bias.iref_ua | 18..22 uA | 19.76 | 18.66 | 20.71 | met |
| clock_duty | tank.clk_duty_pct | 45..55 % | 50.6 | 52.8 | 50.1 | met |
| open_loop_drift | loop.open_drift_ps, ten-cycle open run | within 1 ps | +0.05 / +0.23 | +0.18 / +0.28 | +0.18 / +0.67 | met |
| tencycle_model | loop.tencycle_model_pct | <= 30 % | 12.4 / 5.2 | 8.9 / 3.6 | 23.3 / 18.9 | met |

Other figures of the same run: Kvp 104.5 / 110.2 / 101.5 MHz/V and Kf 0.85 / 0.80 / 0.94 MHz
(tank, tt / slow / fast); loop gain k 0.037..0.043 a cycle and hold pole 0.47..0.56 (model bench);
rms phase error 0.73..0.93 / 1.74..1.79 / 5.52..5.59 ps at 1 / 3 / 10 ps modulation; the settling
ten-cycle correction on transistors
43.5 / -57.2, 36.0 / -69.9 and 63.2 / -49.9 ps against the model's 48.9 / -54.2, 39.2 / -67.3 and
48.5 / -59.3 ps (tt / slow / fast). The settling run writes 16-cycle lock windows through the
register port; its acquisition phase is the product's 256 cycles. The whole table of sign-off's
readings, faults included, is printed from a run's report by `python3 scripts/results_table.py`.
All three planted faults of that run were caught (tests/faults/): the loss-of-lock flag cleared by
a read fails logic_bench (1 case), the shorted non-overlap gap fails phase_gaps (0.17 ns at fast),
and the halved pump mirror fails bandwidth at every corner (1.01 to 1.35 MHz, model bench on the
patched copy), and it is a sign-off fault again.

CI's time: that run took 79.5 minutes (4769 s after the installs: the spec check 4276 s, the
faults 491 s, the unit tests beside sign-off), against 93 minutes for ab88c7b. Child runs are
limited by their own CPU time, not by the wall clock, and the whole transistor deck runs with
ngspice's analog truncation tolerance, which ngspice tightens sevenfold once a deck holds the
controller's bridges (doc/notes/xspice-trtol.md); each bench's time is in doc/notes/ci-time.md.
The landing of f8a99c6 (the same product files) passed CI in 76 minutes, and a fresh clone of
8eaa7aa (the same again) took 102.5 minutes on a day when the machine ran the same decks 35 to
57 % slower: the 80-minute ceiling holds only on a fast day, and the specification's 30-minute
aim is far off, so ci_time stays listed; the benches' CPU costs (about 570 CPU-minutes a run) are
in that note.

Plots (schematic): `doc/plots/tuning_tt.png`, `tuning_slow.png`, `tuning_fast.png` (every band
with the fine bank at both ends, tank bench), `doc/plots/lock_tt.png` (the settling runs with the model beside them and the ten-cycle runs, loop bench at tt in the CI run of 5955ce8 on 2026-12-22, written by benches/wakto/plots.py) and the block plots in `doc/plots/` named
in each block's datasheet.

Open items, all listed in `signoff/pending`: the divider's range at the slow corner (R10, three
attempts), the jitter estimate, the reference-spur bench, the drawn proportional path and its fault
(R9), the controller's flow, the IP datasheet, the crossings that the pump reference and the
proportional path miss (the model bench there puts the bandwidth at 3.6 to 3.8 MHz and 1.2 to
1.5 MHz), and the loop bench's misses at two crossings (doc/crossings.md). CI's time, 76 to 102.5
minutes for the same product files, misses the 80-minute ceiling on a slow day (doc/notes/ci-time.md).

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
