# Crossings

Sign-off holds every row at three corners (tt; slow: ss, 1.14 V, 125 C, passives wcs; fast: ff,
1.26 V, -40 C, passives bcs). The specification's ranges also allow their crossings, so each
block's shortest bench was run once at four more corners, outside CI, with
`signoff sim benches/crossings.toml BENCH --corner NAME`:

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| ss_passive_bcs | ss | 1.14 V | 125 C | bcs |
| ff_passive_wcs | ff | 1.26 V | -40 C | wcs |

Every figure here is schematic. The phases, transfer, bbflop and pfd runs were made on
commit e7d322b on 2026-12-22 (one ngspice at a time). The divider, with mc registered in
tspc23, ran at the four crossings on 2026-12-27 (`--at fin=3.6e9,4.0e9,4.5e9 --at amp=0.35`,
doc/divider.md).
The bias bench and the oscillator's tuning bench (tank) ran again on 2026-12-28 with the oscillator's
tail taken from the bias cell, built from its core and threshold shares (doc/notes/oscillator-tail-bias.md):
the bias bench with `signoff sim benches/crossings.toml bias -j 4 --corner NAME,...` on the cells
of the mend, and the tank bench with `signoff sim benches/crossings.toml tank -j 4 --corner
NAME,...` on a copy of the tree whose bias cell held the same devices (08:15 to 08:34). Before, the tank deck took its tail from an ideal 100 uA source.

## Results

| bench | figure | slow_cold | fast_hot_low | ss_passive_bcs | ff_passive_wcs | row |
|---|---|---|---|---|---|---|
| bias | iref_ua (18..22) | 19.02 | 21.59 | **24.29** | **16.67** | pump_reference |
| bias | ivco_ua, the oscillator's tail | 99.8 | 146.7 | 155.2 | 93.3 | |
| bias | vcm_v | 0.571 | 0.574 | 0.572 | 0.632 | |
| phases | phit_ns (>= 1.2) | 1.38 | 2.45 | 1.89 | 2.26 | transfer_width |
| phases | least gap_ns (>= 0.25) | 0.66 | 0.38 | 0.52 | 0.38 | phase_gaps |
| transfer | vh step at +100 / -100 ps (mV) | 14.1 / -14.4 | 25.3 / -20.7 | 24.4 / -24.7 | 18.4 / -14.0 | |
| transfer | hold pole (+100 / -100 ps) | **0.89 / 0.97** | 0.36 / 0.40 | 0.55 / 0.59 | 0.34 / 0.38 | |
| transfer | offset_mv | 3.26 | 2.92 | -0.23 | 2.95 | |
| bbflop | resolved at +-1 ps | 1 | 1 | 1 | 1 | bbflop_resolution |
| bbflop | clkq_ns (<= 2.0; 3.5 when run) | 0.77 | 0.45 | 0.72 | 0.35 | bbflop_clock_to_q |
| bbflop | threshold_ps | 0.16 | 0.02 | 0.04 | 0.04 | |
| pfd | reset_ps | 362 | 243 | 373 | 192 | |
| pfd | updn_skew_ps | 0.00 | 0.00 | 0.00 | 0.00 | |
| divider | ratio_error at 3.6 GHz, N = 32 / 31 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | divider_range |
| divider | ratio_error at 4.0 GHz | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | divider_ratio |
| divider | ratio_error at 4.5 GHz | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | divider_range |
| tank | fmin_ghz (<= 3.86) | 3.728 | 3.633 | 3.823 | 3.490 | tuning_low |
| tank | fmax_ghz (>= 4.04) | 4.2941 | 4.1715 | 4.3689 | 4.0455 | tuning_high |
| tank | overlap_frac (>= 0.3334) | 0.933 | 0.965 | 0.954 | 0.956 | band_overlap |
| tank | clk_duty_pct (45..55) | 51.84 | 51.42 | 51.33 | 49.93 | clock_duty |
| tank | swing_min_v (target >= 0.8) | 0.939 | 0.929 | 0.882 | 1.048 |  |
| tank | tail_ua, from the bias cell | 99.0 | 145.3 | 152.2 | 92.9 |  |
| tank | vco_mw (core) | 2.092 | 2.627 | 2.076 | 3.219 |  |
| tank | bias_mw (whole bias cell) | 0.234 | 0.360 | 0.368 | 0.256 |  |
| tank | outbuf_mw | 1.520 | 1.798 | 1.542 | 2.083 |  |
| tank | code_sense | 1 | 1 | 1 | 1 |  |
| tank | kvp_mhz_per_v | 94.25 | 109.40 | 110.70 | 97.23 |  |
| tank | kf_mhz | 0.691 | 0.962 | 0.841 | 0.879 |  |
| tank | dither_mhz | 0.889 | 1.171 | 1.084 | 1.105 |  |
| tank | coarse_step_mhz | 11.70 | 8.55 | 9.84 | 9.74 |  |
| tank | coarse_ratio b1..b4 | 2.005..2.069 | 2.009..2.053 | 2.006..2.057 | 2.007..2.062 |  |
| tank | fine_ratio b1..b7 | 1.906..2.052 | 1.993..2.041 | 1.978..2.034 | 1.992..2.032 |  |

The tank bench printed, at every crossing:

```
tank slow_cold: fmin_ghz=3.7281, fmax_ghz=4.2941, overlap_frac=0.9329, code_sense=1, kvp_mhz_per_v=94.25, kf_mhz=0.6911, coarse_ratio_b1=2.0046, coarse_ratio_b2=2.0195, coarse_ratio_b3=2.0353, coarse_ratio_b4=2.069, fine_ratio_b1=1.9058, fine_ratio_b2=2.0523, fine_ratio_b3=1.9683, fine_ratio_b4=1.9741, fine_ratio_b5=1.9926, fine_ratio_b6=2.0118, fine_ratio_b7=2.0296, dither_mhz=0.8886, coarse_step_mhz=11.698, clk_duty_pct=51.836, swing_min_v=0.939, vco_mw=2.092, outbuf_mw=1.52, bias_mw=0.234, tail_ua=98.96
tank fast_hot_low: fmin_ghz=3.633, fmax_ghz=4.1715, overlap_frac=0.9649, code_sense=1, kvp_mhz_per_v=109.4, kf_mhz=0.9616, coarse_ratio_b1=2.0089, coarse_ratio_b2=2.0114, coarse_ratio_b3=2.0252, coarse_ratio_b4=2.0529, fine_ratio_b1=1.9966, fine_ratio_b2=2.0206, fine_ratio_b3=1.9933, fine_ratio_b4=1.9989, fine_ratio_b5=2.0053, fine_ratio_b6=2.0196, fine_ratio_b7=2.0414, dither_mhz=1.1715, coarse_step_mhz=8.5481, clk_duty_pct=51.418, swing_min_v=0.929, vco_mw=2.627, outbuf_mw=1.798, bias_mw=0.36, tail_ua=145.26
tank ss_passive_bcs: fmin_ghz=3.8226, fmax_ghz=4.3689, overlap_frac=0.9539, code_sense=1, kvp_mhz_per_v=110.7, kf_mhz=0.8412, coarse_ratio_b1=2.0065, coarse_ratio_b2=2.0122, coarse_ratio_b3=2.0276, coarse_ratio_b4=2.0569, fine_ratio_b1=1.9967, fine_ratio_b2=1.9943, fine_ratio_b3=1.9778, fine_ratio_b4=1.992, fine_ratio_b5=2.0017, fine_ratio_b6=2.0166, fine_ratio_b7=2.034, dither_mhz=1.0842, coarse_step_mhz=9.8423, clk_duty_pct=51.333, swing_min_v=0.882, vco_mw=2.076, outbuf_mw=1.542, bias_mw=0.368, tail_ua=152.17
tank ff_passive_wcs: fmin_ghz=3.49, fmax_ghz=4.0455, overlap_frac=0.9561, code_sense=1, kvp_mhz_per_v=97.233, kf_mhz=0.879, coarse_ratio_b1=2.0075, coarse_ratio_b2=2.0186, coarse_ratio_b3=2.032, coarse_ratio_b4=2.0621, fine_ratio_b1=2.0227, fine_ratio_b2=2.0233, fine_ratio_b3=2.0006, fine_ratio_b4=1.9921, fine_ratio_b5=1.9946, fine_ratio_b6=2.0089, fine_ratio_b7=2.0317, dither_mhz=1.1047, coarse_step_mhz=9.7446, clk_duty_pct=49.929, swing_min_v=1.048, vco_mw=3.219, outbuf_mw=2.083, bias_mw=0.256, tail_ua=92.9
```

Each of the rows tuning_low, tuning_high, band_overlap and clock_duty was reported met on the
schematic at every crossing. No tank row misses at a crossing.

## Findings

- The pump reference leaves its 18..22 uA window where the passives cross the transistors:
  24.3 uA with ss transistors and bcs passives, 16.7 uA with ff transistors and wcs passives. The
  constant-gm core sets its current by the rppd resistor, and the PTAT/CTAT sum flattens only the
  temperature. Together with Cs, which moves the same way as the resistor, the loop gain k moves
  by about x1.35 and x0.75 there, which takes the bandwidth towards the edges of 1.4..2.8 MHz.
  The mend is the plan's fallback, a 3-bit pump setting chosen by the controller from counts at
  two forced vh values (loop-gain calibration). It is not built; the case stands in
  `signoff/pending` as crossing_pump_reference.
- At slow_cold the proportional path's mid-rail switches were weak (R9), and the hold pole reached
  0.89 to 0.97: the proportional path nearly integrated. With the PMOS that switch Cs in n-wells on
  vcm and the reset pairs twice as wide it is 0.52 / 0.56 there (`signoff sim
  benches/crossings.toml transfer --corner slow_cold`, schematic, 2026-12-25 22:59), and the row
  hold_pole holds it at the slow corner at -40 C, which is the same point. The other crossings and
  the other rows of this table have not been run on that cell.
- The divider counts right at every crossing from 3.6 to 4.5 GHz with mc registered in tspc23
  (doc/divider.md, doc/notes/divider-range.md).
- The phases, the bang-bang flop and the detector hold their rows at every crossing.
- At slow_cold most tank decks find no operating point from their start levels with no node
  shunt (with the ideal tail, the deck of band 4 at fine code 255 alone). The tank decks retry a
  failed operating point with a node shunt of 1, 3 and then 0.1 Gohm (none at first); 70 of the 75
  decks at slow_cold converged with 1 Gohm, and none at the other crossings needed a shunt. The
  fine gain is lowest here (0.69 MHz a code against 0.84 to 0.96 MHz at the other crossings).
- At ff_passive_wcs (ff transistors with wcs passives) the range meets tuning_high by 5.5 MHz
  (4.0455 GHz against 4.04; 0.3 MHz on the ideal tail in the run of 08de764), and the whole range
  sits lowest: in that earlier run band 31 ran from 3.790 GHz at fine code 0 to 4.039 GHz at 255, so the loop's 4.0 GHz target (N = 32)
  lies at about fine code 215 of the top band. At ss_passive_bcs the range sits highest: band 0
  runs from 3.828 to 4.028 GHz, so the 3.875 GHz target (N = 31) lies at about fine code 60 of the
  lowest band. Both targets are within reach at every crossing, with little to spare at those two
  ends.
- The least swing over the band runs stays above 0.8 V at every crossing (0.882 V at
  ss_passive_bcs the lowest), and the core and buffer powers stay under their 4 mW budgets
  (3.219 mW and 2.083 mW at ff_passive_wcs the highest).

## The loop bench at the crossings

The loop bench ran once at each crossing on commit ab88c7b (schematic, 2026-12-23 04:50 to about
06:02, `signoff sim benches/crossings.toml loop --corner NAME`, the four corners side by side with
the model bench at the two passive crossings). Figures for N = 32 / 31:

| figure (limit) | slow_cold | fast_hot_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|
| residual_ps (<= 20) | 3.97 / 3.14 | 3.75 / 3.86 | 3.43 / 3.00 | 2.52 / 2.37 |
| lock_flag (1), lock from reference edge | 1 / 1, 322 / 322 | 1 / 1, 322 / 322 | 1 / 1, 322 / 322 | 1 / 1, 322 / 322 |
| count_error (0) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| correction_sign (1) | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| power_mw | 5.22 / 5.16 | 6.97 / 6.94 | 5.78 / 5.76 | 7.58 / 7.48 |
| model_error_pct (<= 20) | 8.3 / 9.2 | 6.1 / 7.5 | 5.1 / 5.5 | **22.7 / 22.8** |
| open_drift_ps a cycle (within 1) | **-6.10 / -5.66** | -0.08 / +0.26 | +0.19 / +0.22 | -0.46 / -0.36 |
| tencycle_model_pct (<= 30) | **47.7** / 22.7 | 16.8 / 21.1 | 1.8 / 1.5 | 29.6 / 3.5 |
| whole deck against the tank fit, codes (N = 32 / 31) | -37 / -40 | +11 / +12 | +18 / +17 | -44 / -38 |

- The loop locks at every crossing. The settling runs set the lock flag at reference edge 322, the
  first edge the 16-cycle windows allow, and the ten-cycle runs count right and correct the
  planted error.
- At slow_cold the whole deck runs about 30 MHz faster than the tank fit (about 40 codes). The
  second aim run then reads the deck's gain as a secant over 39 codes, and the preset misses by
  about 4 codes (open drift -6 ps a cycle). With the open run drifting, the ten-cycle correction
  against it (33.1 ps at N = 32) and the model's from the same start (48.9 ps) differ by 48 %. A
  third aim run near the preset would mend the bench. The loop is not at fault. The case stands
  in signoff/pending under crossings_loop.
- At ff_passive_wcs the model's step response differs from the settling run's by 22.7 / 22.8 %
  (row model_agreement, at most 20), and the ten-cycle correction by 29.6 % at N = 32 (row
  tencycle_model, at most 30). The loop gain is lowest there (below).

On 2026-12-28 the loop bench ran again at slow_cold and ff_passive_wcs with the oscillator fitted on
the bias cell, on an earlier build of the tail (six pump references' worth of the two shares,
attempt 2 of doc/notes/oscillator-tail-bias.md, not in the cells; `signoff sim
benches/crossings.toml loop -j 2 --corner slow_cold,ff_passive_wcs --samples 0`, 06:24 to 07:17).
The whole deck then lay +10.2 / +9.3 and +1.2 / +0.8 codes from the tank fit, the open drift within
+-0.7 ps, and model_agreement 7.4 / 8.0 and 8.2 / 7.7 %; tencycle_model read 19.8 / 5.0 % at
slow_cold and 12.9 / 30.1 % at ff_passive_wcs. The cells that landed have not been run at the
crossings in the loop bench.

## The model bench at the passive crossings

The model bench ran at the two crossings where the pump reference leaves its window on the cells
with the tail on two shares, the oscillator fitted on the bias cell (schematic, 2026-12-28 08:15 to
08:23, `signoff sim benches/crossings.toml model -j 2 --corner ss_passive_bcs,ff_passive_wcs
--samples 0`, on a copy of the tree whose bias cell held the same devices; model rows, parameters
from the schematic blocks):

| figure (limit) | ss_passive_bcs | ff_passive_wcs |
|---|---|---|
| bw_mhz (1.4..2.8), six sweeps | 2.38..2.57 | **1.20**..1.43, four below 1.4 |
| peaking_db (<= 1.5) | 0.40..0.53 | 0.88..1.40 |
| ramp_lol (0) | 0 | 0 |
| ramp_fine_min_pct (>= 5) | 5.5..52.2 | 43.1..82.0 |
| ramp_fine_max_pct (<= 95) | 29.8..70.2 | 51.0..87.8 |
| calfail_flag (1) | 1 | 1 |
| k a cycle | 0.047..0.049 | 0.029..0.030 |
| hold pole | 0.51 | 0.45 |
| slew margin | 0.74 | 2.26 |

- On commit ab88c7b, with the fit on an ideal 100 uA tail, the bandwidth read 3.57..3.80 MHz at
  ss_passive_bcs and 1.23..1.49 MHz at ff_passive_wcs, and one ramp's fine code reached 2.7 % at
  ss_passive_bcs.
- The bandwidth still leaves 1.4..2.8 MHz at ff_passive_wcs: k falls to 0.03 with slow passives
  on fast transistors (16.7 uA). This is the loop-gain spread that the pump reference's crossing
  finding foresaw; the mend is the loop-gain calibration, which is not built (signoff/pending,
  crossing_pump_reference).
- At ss_passive_bcs the integral path's slew is under the oscillator's drift over the ramp
  (margin 0.74), and the fine code comes to 5.5 % of its span in one ramp, just inside the 5 % row.

## The spe bench's mismatch samples at slow

The specification judges the static phase error with mismatch at tt. A try of a cheaper spe run
(doc/notes/ci-time.md, attempt 5, commit f8a99c6 with the settling deck at xtrtol 7, not kept)
ran the bench's ten mismatch samples at slow as well (`signoff sim signoff/wakto.toml spe
--corner slow,fast`, 2026-12-23 16:18, schematic): +0.83, +7.36, +8.58, +12.54, +15.06, +16.30,
+18.85, +28.46, +33.58 and +34.75 ps, five of ten beyond 20 ps; the run at fast was stopped after
two samples (-1.16 and -8.96 ps). The nominal slow figure of that run was +14.94 ps (+14.18 at
xtrtol 1 in the CI run of fdcd3d2). These samples were not rerun at xtrtol 1, so their figures
carry that deck's per-cycle error of up to about 5 ps, and they are not figures of the IP. The
project's sweep of ten mismatch samples at slow (`make sweeps`, doc/sweeps.md; the CI run of
67f1f53, when its row ran inside sign-off) gave -0.88 to +6.36 ps, inside the 20 ps row.
