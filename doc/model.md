# Loop model

The loop model is real-number SystemVerilog that closes the loop around the controller's own RTL
(rtl/controller.sv) in Icarus. The oscillator lives in the phase domain: no 4 GHz carrier is
simulated, only reference edges, feedback edges, the transfer instant of the proportional path and
the controller's clock. The oscillator's phase is integrated exactly between events, and every
edge time is kept as an exact real beside the simulator's femtosecond grid, so the detector's
error carries no rounding. A 2 ms ramp with its band search (about 270k reference cycles) takes
about 26 s in Icarus 13.

## Blocks

| file | module | what it does |
|---|---|---|
| model/loop_parameters.sv | loop_parameters | reads +params=FILE, interpolates each three-value name quadratically at the die temperature |
| model/reference.sv | reference | rising edges at n/(fref*scale) plus amplitude*sin(2 pi fm t) plus a phase step, high for half a period |
| model/oscillator.sv | oscillator | 1/f0^2 = osc_a + osc_b*coarse + osc_c*(fine + dith); f = f0 + kvp*(vh - vcm) + kvp2*(vh - vcm)^2; phase integrated at every change |
| model/divider.sv | divider | N = 31 or 32 from ndiv31, loaded at a rising edge; fb rises every N oscillator cycles, high for N/2 |
| model/bang_bang.sv | bang_bang | early = level of fb at the reference edge + bb_offset, read from the phase line |
| model/phase_detector.sv | phase_detector | e = t_fb - t_ref from the feedback rising edge nearest the reference edge (positive: fb late) |
| model/proportional_path.sv | proportional_path | at phiT (3/8 of a period after the reference edge): vh += (1 - pp_pole)*(vcm - vh) + step(e); vh = vcm while pp_en is low |
| model/loop_model.sv | loop_model | wires the blocks around `controller`, with the host port, temperature and reference controls as ports |
| model/model_bench.sv | model_bench | scenarios for the Python runners, chosen by +scenario |
| model/logic_bench.sv | logic_bench | the controller's self-checking cases |

The step of the proportional path is `step(e) = (e > 0 ? pp_step_pos : pp_step_neg)*clamp(e, +-pp_clip) + pp_offset`,
applied only once the divider has given a feedback edge. The bang-bang flop is a level sample of fb,
so the controller sees the right sign over the whole cycle, and its capture on the falling edge and
retiming on the rising edge (1.5 cycles) come from the RTL itself. The proportional gain a cycle is
k = kvp*pp_step*Tref^2/N, and k/(1 - pp_pole) with the hold node's memory.

## Parameters

One `name value [value value]` line a name, `#` comments allowed. A missing, unknown, repeated or
garbled name is a fatal error of the model, and `wakto.model.read_params` applies the same rules.

| name | values | unit | meaning |
|---|---|---|---|
| temps | 3 | C | the temperatures of the three-value names, rising |
| fref | 1 | Hz | reference |
| vcm | 3 | V | hold-node rest level |
| osc_a, osc_b, osc_c | 3 each | 1/Hz^2 | oscillator, per coarse step and per fine step |
| kvp, kvp2 | 3 each | Hz/V, Hz/V^2 | varactor gain and curvature about vcm |
| pp_step_pos, pp_step_neg | 3 each | V/s | vh step a second of error, fb late and fb early |
| pp_offset | 3 | V | vh step at zero error |
| pp_clip | 3 | s | error beyond which the step stops growing |
| pp_pole | 3 | 1 | share of vh - vcm left one cycle later |
| bb_offset | 1 | s | bang-bang threshold against the detector's zero |

The model bench takes them from `wakto.blocks.measure` at the corner (schematic leaf cells at -40 C,
the corner's temperature and 125 C). `model/typical.params` holds typical values typed from the
sign-off run of 2026-12-21 for the logic bench; its header names what was typed and what was taken flat.

## Block parameters

`wakto.blocks.measure(folder, corner_temp)` runs the schematic leaf cells through `$SIGNOFF_HEADER`
and `$SIGNOFF_NETLIST` at the corner's process and supply, at -40 C, the corner's temperature and
125 C. Where the corner sits at -40 or 125 C, the middle temperature is 27 C. A `.temp` line after
the header sets each run's temperature (`.options temp` does not). vcm is the bias block's operating
point with its two loads.

The oscillator is the tank deck (16 cycles from a kick) at six codes spanning both banks, with
vh = vcm. A least-squares fit of 1/f^2 = osc_a + osc_b*coarse + osc_c*fine, weighted so that the
residuals are frequency errors, gives the three terms; a residual above 5 MHz stops the measurement.
kvp and kvp2 come from vh = vcm +-0.1 V at band 16, fine 128.

The proportional path runs with the reference buffer, a second buffer for the feedback loaded as ref
is, the detector (pfd) between them, the bias block, propath and the vco level's varactor network,
driven by sine sources at the measured tank swing. The detector pulses in every cycle; each planted
error sits on the feedback's edges and is read as fb - ref at the detector's inputs, so the
detector's own up-dn skew lands in pp_offset. vh is read as its mean over two tank periods before
each edge, from the bias level. A fit of vh[n] - vcm = pole*(vh[n-1] - vcm) + offset + slope*e over
+-50 and +-100 ps errors gives pp_pole, pp_offset, pp_step_pos and pp_step_neg. A second deck at
+-0.3, +-1, +-1.5 and +-2 ns gives each sign's clip (largest step over its slope), and pp_clip is
the smaller of the two. bb_offset is 0: the spe bench judges the balance point.

## Scenarios and figures

`benches/wakto/model.py` writes the parameter file, compiles the model and the RTL once into the run
folder, and runs each scenario as its own vvp process (at most four at once).

| scenario | start | what is logged | figures |
|---|---|---|---|
| transfer | manual tracking from the preset codes, feedback planted at zero error, 3000 cycles to settle | each edge's displacement x and detector error e over max(8192 cycles, 4 modulation periods) | bw_mhz, peaking_db, rms_error_ps |
| ramp | cold start with band search at one end, ramp started at the first lock, 2 ms linear to the other end, 2048 cycles after | STATUS changes, fine extremes every 64 cycles | ramp_lol, ramp_fine_min_pct, ramp_fine_max_pct |
| calfail | cold start with the reference 20 % above the top band (band 31, fine 255 plus dither) or 20 % below the bottom one | STATUS changes | calfail_flag |
| step | manual tracking from preset codes, the first feedback edge planted off the reference edge | e of every cycle | model_error_pct against the settling run |

- Transfer. The output phase is x + e at each reference edge. x and x + e are fitted with a sine, a
  cosine and a constant at fm over the nominal edge times, and H = (Y+ - Y-)/(X+ - X-) from two runs
  modulated in opposite phase. A sigma-delta idle tone does not follow the modulation's sign, so the
  difference drops it (doc/notes/model-transfer-tones.md). Nineteen frequencies from 0.203 to
  10.3 MHz, about 1.25 apart, none near fref over a small integer or half-integer. The bandwidth is
  the first fall of |H| below -3 dB, interpolated linearly in dB over log f. Peaking is the largest
  20 log10 |H| above 0 dB. The rms error is the standard deviation of e, pooled over the sweep.
  Amplitudes 1, 3 and 10 ps, dither the only other excitation.
- Ramp. ramp_lol counts rises of STATUS.lol or returns from TRACK to BAND_SEARCH, whichever is more,
  from the ramp's start; a loop that never locked before the ramp counts one. The fine extremes are
  the lowest and highest fine code from the ramp's start to its end, as a share of 255.
- Step. model_error_pct(a, b, step) is the largest |a - b| over the cycles both responses hold, as a
  share of the step.
- Loop figures, at the corner's temperature: k and k with memory, hold_pole, fz_over_fbw with
  f_z = KI*(Kf/8192)*Kbb*fref/(2 pi kvp pp_step/(1 - pp_pole)) and Kbb = sqrt(2/pi)/sigma_e taken from
  the 1 ps sweep against its closed-loop bandwidth, and slew_margin, the integral slew
  KI*Kf/8192*fref at the smallest Kf over -40..125 C against the fastest drift of the oscillator at the
  preset codes over the 2 ms ramp.

## Logic bench

`PYTHONPATH=benches python3 -m wakto.logicbench --folder DIR` (or `make -C model logic`) runs
model/logic_bench.sv around the controller with `model/typical.params` at 27 C, prints one line a
case and `failures = N`. A run that stops before its last case is an error.

| case | checks |
|---|---|
| cold_start_32, cold_start_31 | lock within 60000 cycles, then 2048 cycles with no lol, no calfail, TRACK, error within 20 ps, mean frequency within 0.1 % of N*fref |
| track_phase_0..7 | manual tracking from the cold start's codes, first feedback edge at (k + 0.5)/8 - 0.5 of a period; lock within 6000 cycles, then no lol and error within 20 ps |
| calfail_above, calfail_below | reference 20 % beyond the bands: FAIL with calfail, held 2048 cycles with pp_en low, RESET once enable is cleared |
| ratio_32_to_31, ratio_31_to_32 | a ratio write leaves TRACK for BAND_SEARCH within 4 cycles and relocks at the new ratio |
| lol_sticky | a 1 % reference step raises lol; with addr held at STATUS it stays through relock and 1024 more cycles, and a write of 1 clears it |
| top_band_start | COARSE_SET = 31 before the start: the search ends in the cold start's band, locked, no lol |

## Results

Model, block parameters measured at each corner (schematic leaf cells), KI = 3, from the sign-off
run of `.ci/run` on a fresh clone of ddfacf5 (2026-12-22). The transfer and the loop figures are at
the corner's own temperature; the ramps cross -40..125 C.

| figure | tt, N = 32 / 31 | slow, N = 32 / 31 | fast, N = 32 / 31 |
|---|---|---|---|
| bw_mhz at 1 ps | 1.88 / 1.93 | 2.09 / 2.13 | 1.57 / 1.97 |
| bw_mhz at 3 ps | 1.77 / 1.83 | 1.97 / 2.03 | 1.70 / 1.86 |
| bw_mhz at 10 ps | 1.70 / 1.77 | 1.92 / 1.98 | 1.74 / 1.80 |
| peaking_db at 1 / 3 / 10 ps, N = 32 | 0.88 / 0.86 / 0.61 | 0.81 / 0.74 / 0.55 | 0.83 / 0.90 / 0.57 |
| peaking_db at 1 / 3 / 10 ps, N = 31 | 0.79 / 0.79 / 0.57 | 0.66 / 0.68 / 0.51 | 0.85 / 0.79 / 0.59 |
| rms_error_ps at 1 / 3 / 10 ps, N = 32 | 0.78 / 1.78 / 5.63 | 0.75 / 1.76 / 5.62 | 0.88 / 1.80 / 5.61 |
| ramp_lol, up / down | 0 / 0, 0 / 0 | 0 / 0, 0 / 0 | 0 / 0, 0 / 0 |
| fine code during the ramps (%) | 34.9..62.4 | 29.4..67.5 | 42.0..55.3 |
| calfail_flag, above / below | 1 / 1 | 1 / 1 | 1 / 1 |
| k, with memory | 0.037 / 0.038, 0.074 / 0.077 | 0.036 / 0.037, 0.081 / 0.083 | 0.039 / 0.041, 0.075 / 0.078 |
| hold_pole | 0.50 | 0.55 | 0.48 |
| fz_over_fbw | 0.096 / 0.088 | 0.076 / 0.069 | 0.117 / 0.092 |
| slew_margin | 1.32 | 0.86 / 0.83 | 2.48 / 2.46 |

At slow the integral path's slew is below the oscillator's fastest drift over the ramp (margin
0.83 to 0.86), yet both ramps hold lock with the fine code within 29..68 %: the proportional path
carries the rest while the drift is fastest. The ramps at -40 C cross the slow corner's weak
mid-rail switches (hold pole 0.85 there, R9).

The 1 ps transfer depends on where the fine code settles. With the first-order modulator a
settled code within about 0.04 of an integer gives a dither pulse only every 25 to 60 cycles, an
idle tone at 2 to 5 MHz inside the loop's band. An earlier block measurement at fast put N = 32 there
(127.02) and read 3.18 MHz and 1.36 dB at 1 ps (doc/notes/model-transfer-fast.md); the sign-off
run's measurement settles at another code and reads 1.57 MHz. The loop keeps that weakness until
the modulator changes (second order or shaped dither).

Logic bench, in the same run: 16 cases, failures = 0; reset test reset_unknowns = 0. The planted
fault tests/faults/lol_cleared_by_read.patch fails lol_sticky (hand run, doc/notes/rtl-slip-rule.md).

Before the slip rule was mended, every ramp raised loss of lock 4 to 9 times from the held-sign
rule (doc/notes/model-ramp-slip.md, doc/notes/rtl-slip-rule.md).

## Not done

- The jitter estimate (model.jitter_ps) is not part of this bench.
- The results above come from block decks that drove the pump through a stand-in detector
  (pp_offset +8.9 mV at tt, 27 C). The deck now drives it from the pfd (-1.16 mV; model runs of
  b2aaa1c at tt, slow and fast in doc/notes/blocks-offset.md, every row met, peaking at fast,
  N = 32, 1 ps up to 1.33 dB); the loop bench's comparison with the settling run is still to be run
  on it.
