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

Every figure here is schematic. The bias, phases, transfer, bbflop and pfd runs were made on
commit e7d322b on 2026-12-22 (one ngspice at a time). The divider, with mc registered in
tspc23, ran at the four crossings on 2026-12-27 (`--at fin=3.6e9,4.0e9,4.5e9 --at amp=0.35`,
doc/divider.md).
The oscillator's tuning bench (tank) ran on commit 08de764 on 2026-12-22 with
`signoff sim benches/crossings.toml tank --corner NAME -j 1`, one corner a command, two at a
time (75 decks of 16 cycles; 1084 s at fast_hot_low, 1103 s at ss_passive_bcs, 1212 s at
ff_passive_wcs). At slow_cold it stopped on its tenth deck and gave no figures; with the node-shunt
retry of the operating point it ran on commit f59928c on 2026-12-23
(`signoff sim benches/crossings.toml tank --corner slow_cold`, four decks at once, at nice 10 beside
two loop benches), and only the deck of band 4 at fine code 255 took the 1 Gohm shunt (Findings).

## Results

| bench | figure | slow_cold | fast_hot_low | ss_passive_bcs | ff_passive_wcs | row |
|---|---|---|---|---|---|---|
| bias | iref_ua (18..22) | 18.67 | 21.48 | **24.61** | **16.11** | pump_reference |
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
| tank | fmin_ghz (<= 3.86) | 3.728 | 3.636 | 3.828 | 3.488 | tuning_low |
| tank | fmax_ghz (>= 4.04) | 4.294 | 4.182 | 4.384 | 4.0403 | tuning_high |
| tank | overlap_frac (>= 0.3334) | 0.933 | 0.966 | 0.956 | 0.955 | band_overlap |
| tank | clk_duty_pct (45..55) | 51.83 | 51.30 | 51.30 | 50.06 | clock_duty |
| tank | swing_min_v (target >= 0.8) | 0.940 | 0.876 | 0.834 | 1.072 | |
| tank | vco_mw (core and bias leg) | 2.212 | 2.551 | 2.062 | 3.455 | |
| tank | outbuf_mw | 1.517 | 1.798 | 1.520 | 2.084 | |
| tank | code_sense | 1 | 1 | 1 | 1 | |
| tank | kvp_mhz_per_v | 94.19 | 112.64 | 115.30 | 96.63 | |
| tank | kf_mhz | 0.690 | 0.993 | 0.876 | 0.866 | |
| tank | dither_mhz | 0.885 | 1.212 | 1.079 | 1.054 | |
| tank | coarse_step_mhz | 11.70 | 8.52 | 9.84 | 9.77 | |
| tank | coarse_ratio b1..b4 | 2.008..2.069 | 2.008..2.053 | 2.007..2.057 | 2.009..2.062 | |
| tank | fine_ratio b1..b7 | 1.964..2.029 | 1.988..2.045 | 1.973..2.034 | 1.985..2.032 | |

The tank bench printed, at every crossing:

```
tank slow_cold: fmin_ghz=3.7277, fmax_ghz=4.2936, overlap_frac=0.9331, code_sense=1, kvp_mhz_per_v=94.193, kf_mhz=0.6904, coarse_ratio_b1=2.0081, coarse_ratio_b2=2.0177, coarse_ratio_b3=2.0333, coarse_ratio_b4=2.0689, fine_ratio_b1=1.9883, fine_ratio_b2=1.9639, fine_ratio_b3=1.9683, fine_ratio_b4=1.9734, fine_ratio_b5=1.9919, fine_ratio_b6=2.011, fine_ratio_b7=2.0294, dither_mhz=0.8851, coarse_step_mhz=11.698, clk_duty_pct=51.834, swing_min_v=0.94, vco_mw=2.212, outbuf_mw=1.517
tank fast_hot_low: fmin_ghz=3.6356, fmax_ghz=4.182, overlap_frac=0.9662, code_sense=1, kvp_mhz_per_v=112.64, kf_mhz=0.9931, coarse_ratio_b1=2.0077, coarse_ratio_b2=2.0119, coarse_ratio_b3=2.0268, coarse_ratio_b4=2.0527, fine_ratio_b1=1.9939, fine_ratio_b2=1.9877, fine_ratio_b3=2.003, fine_ratio_b4=1.9945, fine_ratio_b5=2.0061, fine_ratio_b6=2.0157, fine_ratio_b7=2.0451, dither_mhz=1.2119, coarse_step_mhz=8.5192, clk_duty_pct=51.296, swing_min_v=0.876, vco_mw=2.551, outbuf_mw=1.798
tank ss_passive_bcs: fmin_ghz=3.8279, fmax_ghz=4.3835, overlap_frac=0.9557, code_sense=1, kvp_mhz_per_v=115.3, kf_mhz=0.8755, coarse_ratio_b1=2.007, coarse_ratio_b2=2.0144, coarse_ratio_b3=2.0275, coarse_ratio_b4=2.057, fine_ratio_b1=2.0096, fine_ratio_b2=1.9861, fine_ratio_b3=1.9728, fine_ratio_b4=1.9923, fine_ratio_b5=2.0029, fine_ratio_b6=2.0149, fine_ratio_b7=2.0344, dither_mhz=1.0793, coarse_step_mhz=9.8434, clk_duty_pct=51.295, swing_min_v=0.834, vco_mw=2.062, outbuf_mw=1.52
tank ff_passive_wcs: fmin_ghz=3.4877, fmax_ghz=4.0403, overlap_frac=0.9552, code_sense=1, kvp_mhz_per_v=96.625, kf_mhz=0.8656, coarse_ratio_b1=2.0091, coarse_ratio_b2=2.013, coarse_ratio_b3=2.0298, coarse_ratio_b4=2.0621, fine_ratio_b1=2.0225, fine_ratio_b2=1.999, fine_ratio_b3=2.0079, fine_ratio_b4=1.9849, fine_ratio_b5=1.9942, fine_ratio_b6=2.0092, fine_ratio_b7=2.0322, dither_mhz=1.0537, coarse_step_mhz=9.7653, clk_duty_pct=50.063, swing_min_v=1.072, vco_mw=3.455, outbuf_mw=2.084
```

Each of the rows tuning_low, tuning_high, band_overlap and clock_duty was reported met on the
schematic at every crossing (slow_cold in the run of 2026-12-23). No tank row misses at a crossing.

## Findings

- The pump reference leaves its 18..22 uA window where the passives cross the transistors:
  24.6 uA with ss transistors and bcs passives, 16.1 uA with ff transistors and wcs passives. The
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
- At slow_cold the tank deck of band 4 at fine code 255 finds no operating point from its start
  levels ("Transient op failed, timestep too small ... trouble with node vh", after gmin and source
  stepping fail), and the bench used to stop there. The tank decks now retry a failed operating
  point with a node shunt of 1, 3 and then 0.1 Gohm (none at first, so the sign-off corners run
  as before); with 1 Gohm that deck converged, and the bench finished: 3.728 to 4.294 GHz, overlap
  0.933, duty 51.8 %, least swing 0.94 V, every tank row met. The fine gain is lowest here
  (0.69 MHz a code against 0.87 to 0.99 MHz at the other crossings).
- At ff_passive_wcs (ff transistors with wcs passives) the range meets tuning_high by 0.3 MHz
  (4.0403 GHz against 4.04), and the whole range sits lowest: band 31 runs from 3.790 GHz at fine
  code 0 to 4.039 GHz at 255 (deck outputs of the same run), so the loop's 4.0 GHz target (N = 32)
  lies at about fine code 215 of the top band. At ss_passive_bcs the range sits highest: band 0
  runs from 3.828 to 4.028 GHz, so the 3.875 GHz target (N = 31) lies at about fine code 60 of the
  lowest band. Both targets are within reach at the three crossings that ran, with little to
  spare at those two ends.
- The least swing over the band runs stays above 0.8 V at the three crossings that ran (0.834 V
  at ss_passive_bcs the lowest), and the core and buffer powers stay under their 4 mW budgets
  (3.455 mW and 2.084 mW at ff_passive_wcs the highest).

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

## The model bench at the passive crossings

The model bench ran at the two crossings where the pump reference leaves its window, on commit
ab88c7b beside the loop benches above (model rows, parameters from the schematic blocks):

| figure (limit) | ss_passive_bcs | ff_passive_wcs |
|---|---|---|
| bw_mhz (1.4..2.8), six sweeps | **3.57..3.80** | **1.23**..1.49, four below 1.4 |
| peaking_db (<= 1.5) | 0.28..0.56 | 0.81..1.30 |
| ramp_lol (0) | 0 | 0 |
| ramp_fine_min_pct (>= 5) | **2.7**..54.5 | 44.3..83.1 |
| ramp_fine_max_pct (<= 95) | 26.7..70.2 | 50.6..86.7 |
| calfail_flag (1) | 1 | 1 |
| k a cycle | 0.050..0.051 | 0.029..0.030 |
| hold pole | 0.61 | 0.46 |
| slew margin | 0.74 | 2.41 |

- The bandwidth leaves 1.4..2.8 MHz at both passive crossings: k rises to about 0.05 with fast
  passives on slow transistors (24.6 uA and less Cs) and falls to 0.03 the other way (16.1 uA).
  This is the loop-gain spread that the pump reference's crossing finding foresaw; the mend is the
  loop-gain calibration, which is not built (signoff/pending, crossing_pump_reference).
- At ss_passive_bcs the integral path's slew is under the oscillator's drift over the ramp
  (margin 0.74), and the fine code reaches 2.7 % of its span in one ramp, under the 5 % row.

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
