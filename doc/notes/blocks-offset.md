# blocks: the 8.9 mV zero-error step comes from the deck's stand-in detector

## What failed
The block measurement's proportional-path deck gives pp_offset = 8.9 mV at tt, 27 C (pole 0.50,
so vh rests 17.7 mV above vcm with zero-error pulses in every cycle). In the transistor settling
runs of the loop bench at tt (2026-12-22) vh rests at -3.5 mV (N = 31) and -3.4 mV (N = 32) from the
same vcm level (0.6016 V), as the mean of vh over their last 100 cycles, with the loop balanced about
1 ps from zero error. The model on 8.9 mV misses the settling run by 24.9 / 25.2 % and the
ten-cycle run by 57 / 58 % (N = 32 / 31, doc/notes/loop-model-agreement.md).

## What was run
Copies of `blocks.propath_body` (the small-error deck: 16 zero-error cycles, then +-50 and
+-100 ps, each followed by two zero-error cycles), each with one change, on the header and cells of
the tt model run of 2026-12-22 (schematic, cells as of f73b984), one ngspice process at a
time, at tt, 27 C, on 2026-12-22 (about 2 minutes each). Each was fitted with `blocks.cycle_readings`
and `blocks.fit_propath`, as `blocks.measure` does: error from the up and dn pulse widths, vh as
its mean over two tank periods, from vcm at rest.

| deck (one change from the block deck) | pole | pp_offset (mV) | rest, offset/(1-pole) (mV) |
|---|---|---|---|
| block deck as measured (its own 05:07 run, refitted) | 0.499 | 8.85 | 17.7 |
| tank swing off (sine amplitude 0) | 0.513 | 6.15 | 12.6 |
| varactor gates at 0.875 vdd DC, as in the settling run | 0.542 | 5.75 | 12.6 |
| 40 fF cmim for the varactor, no swing (the transfer bench's load), pulses every cycle | 0.429 | 7.49 | 13.1 |
| reset pulse 266 ps in place of 200 ps | 0.498 | 7.99 | 15.9 |
| pulses 0.4 ns later (where the real detector puts them) and 266 ps | 0.501 | 7.31 | 14.6 |
| the detector's output pair (pfd_drive) in place of the two kit inverters on each side | 0.500 | 6.11 | 12.2 |
| the output pair, pulses 0.4 ns later and 266 ps together | 0.502 | 4.78 | 9.6 |
| the detector itself (cells/pfd.spice) between ref and a second refbuf carrying the planted error | 0.502 | -0.50 | -1.0 |
| the detector itself and the gates at DC (the settling run's load) | 0.551 | -1.61 | -3.6 |

The vcm node moved by 2.5 mV or less over the fitted cycles in every deck. Reading vh from the
moving node instead of vcm at rest moves the offset by 0.5 mV or less with the stand-in detector and
by 1.4 to 1.8 mV with the real one, whose switching holds the node about 5.4 mV below its rest
(against +1.7 mV with the stand-in): neither the node's memory nor the fit's reference level makes
the 8.9 mV. With pulses in every fourth cycle only (block deck otherwise), vh settles between pulses
to +11 to +12 mV above vcm, and each zero-error pulse then adds 1.6 to 2.5 mV. The transfer bench's
2.4 mV is a step of this kind, from vh's own rest without pulses, not the step from vcm that the
model's equation takes, so it cannot be compared with pp_offset.

## Cause
The deck's stand-in for the detector. PWL sources through two kit inverters on each side give the
pump a charge at zero measured error that the real detector does not: with cells/pfd.spice in their
place the zero-error step falls from 8.85 to -0.5 mV, and with the settling run's varactor load to
-1.6 mV, whose rest of -3.6 mV is the settling run's -3.5 mV. Of the 9.4 mV, the detector's output
pair (out and outb crossing together, where the inverters put upb one stage ahead of dn) takes
2.7 mV, and the pulses' width and place in the cycle 1.5 mV; both together leave 4.8 mV, so about
5 mV comes with the detector's own flop and reset edges, which we did not split further. The tank
swing on the varactor adds 1.1 to 2.7 mV, a rest level the oscillator's swing gives in the loop too.
Each figure rests on one deck at one corner and temperature.

## Recommendation (before the fix)
- `blocks.propath_body`: drive the pump from the detector itself, `xpfd ref fb up upb dn dnb vdd 0
  pfd`, with fb from a second reference source through its own refbuf loaded as ref is (the four
  inv_2 loads and the wire), the planted error on fb's edges. In the trial above fb's lighter load
  made it reach the detector 36 ps early, which the width reading absorbs.
- Read the error at the detector's inputs (ref and fb crossings, as the settling run and the model
  count it) rather than from the pulse widths, so that the detector's own up-dn skew lands in
  pp_offset, where the model needs it, not in the slopes.
- The model's start needs no change for this: the transistor runs start vh at vcm as the model does,
  and with a detector-driven offset of -0.5 to -1.6 mV the rest is within 3.6 mV of vcm, reached in
  about five cycles. The swing's share is a rest level the loop has in every cycle, so it belongs in
  pp_offset; the settling run's varactor sees no swing, which leaves about 1 mV of offset between
  the deck with the swing and that run.
- Not run: the whole blocks measurement with the change, the loop bench on its parameters, other
  corners and temperatures.

## Fix
- `blocks.propath_body` drives the pump from the detector itself, `xpfd ref fb up upb dn dnb vdd 0
  pfd`. fb comes from a second source with the reference's pulses, each cycle's planted error on its
  rising edge (later = positive, as the loop and the model count fb - ref), through 50 ohm, a 5 fF
  pad and a refbuf of its own, loaded as ref is: four inv_2 inputs and 30 fF of wire. ref keeps its
  loads and propath's input, so at zero planted error fb reaches the detector 5.1 ps early; the
  reading below takes that in.
- `blocks.cycle_readings` reads each cycle's error as fb - ref at the detector's inputs (rising
  crossings of vdd/2), no longer from the pulse widths, so the detector's own up-dn skew lands in
  pp_offset. At zero planted error dn rises 17 ps before up and ends 2 ps before it.
- Each cycle must still give one up and one dn pulse within half a period of its reference edge. The
  large-error deck holds that to +-2 ns: the pulses rise from -1.56 ns and end by +2.70 ns about
  the reference edge, 1.3 ns inside the windows. The deck refuses a planted error beyond 2 ns
  (`MAX_ERROR`). The edge times in these three items come from one run of the small and the large
  deck by hand (schematic, tt, 27 C, tank swing set to 1.0 V, the decks of commit b2aaa1c, 2026-12-22);
  the bench run below checks one pulse a cycle at each of its temperatures.
- The rest of the deck is as it was (bias, varactor with the sine tank swing, vcm reading, enable at
  12 ns); the detector now also runs in the two cycles before the enable.

Block parameters, schematic leaf cells, from `signoff sim signoff/wakto.toml model --corner tt`
on 2026-12-22, commit b2aaa1c (block decks 319 s, the whole bench about 7 minutes):

| temperature | pp_offset (mV) | pp_pole | pp_step_pos / pp_step_neg (mV/ps) | pp_clip (ns) |
|---|---|---|---|---|
| -40 C | +0.39 | 0.522 | 0.1792 / 0.1934 | 0.961 |
| 27 C | -1.16 | 0.502 | 0.1858 / 0.1955 | 0.910 |
| 125 C | -3.14 | 0.495 | 0.1931 / 0.1963 | 0.879 |

At 27 C the zero-error step falls from +8.85 to -1.16 mV, the rest offset/(1-pole) from +17.7 to
-2.3 mV; the pole is unchanged (0.499 before).

Model figures of the same run at tt, 27 C, against the sign-off run of ddfacf5 (doc/model.md, stand-in
detector) in brackets:

| figure | N = 32 | N = 31 |
|---|---|---|
| bw_mhz at 1 / 3 / 10 ps | 2.02 / 1.95 / 1.90 (1.88 / 1.77 / 1.70) | 2.08 / 2.01 / 1.96 (1.93 / 1.83 / 1.77) |
| peaking_db at 1 / 3 / 10 ps | 0.79 / 0.73 / 0.55 (0.88 / 0.86 / 0.61) | 0.66 / 0.66 / 0.53 (0.79 / 0.79 / 0.57) |
| ramp_lol, up / down | 0 / 0 (0 / 0) | 0 / 0 (0 / 0) |
| ramp_fine_min_pct, up / down | 51.4 / 35.7 | 48.6 / 38.4 |
| ramp_fine_max_pct, up / down | 63.1 / 49.4 | 61.2 / 51.8 |
| calfail_flag, above / below | 1 / 1 (1 / 1) | 1 / 1 (1 / 1) |
| k, with memory | 0.0398, 0.0799 (0.037, 0.074) | 0.0411, 0.0825 (0.038, 0.077) |

The fine code stays within 35.7..63.1 % over the four ramps (34.9..62.4 % before). Every figure
is within its row (bandwidth 1.4..2.8 MHz, peaking at most 1.5 dB). The bandwidth rises by
0.14 to 0.20 MHz with k.

The same bench at slow (`signoff sim signoff/wakto.toml model --corner slow`, 2026-12-22, commit
b2aaa1c, block decks 331 s; transfer and loop figures at 125 C). At zero planted error fb reaches the
detector 5.8 to 6.8 ps early, and over the large deck the pulses rise from -1.43 ns and end by
+2.95 ns about the reference edge, one pulse a cycle at every temperature.

| temperature | pp_offset (mV) | pp_pole | pp_step_pos / pp_step_neg (mV/ps) | pp_clip (ns) |
|---|---|---|---|---|
| -40 C | -2.16 | 0.814 | 0.1275 / 0.1374 | 1.028 |
| 27 C | -3.92 | 0.672 | 0.1408 / 0.1536 | 1.040 |
| 125 C | -4.77 | 0.556 | 0.1603 / 0.1629 | 1.020 |

| figure | N = 32 | N = 31 |
|---|---|---|
| bw_mhz at 1 / 3 / 10 ps | 2.16 / 2.09 / 2.04 (2.09 / 1.97 / 1.92) | 2.26 / 2.17 / 2.12 (2.13 / 2.03 / 1.98) |
| peaking_db at 1 / 3 / 10 ps | 0.70 / 0.68 / 0.51 (0.81 / 0.74 / 0.55) | 0.75 / 0.63 / 0.49 (0.66 / 0.68 / 0.51) |
| ramp_lol, up / down | 0 / 0 (0 / 0) | 0 / 0 (0 / 0) |
| ramp_fine_min_pct, up / down | 52.2 / 31.0 | 49.0 / 34.9 |
| ramp_fine_max_pct, up / down | 68.6 / 50.6 | 66.3 / 54.1 |
| calfail_flag, above / below | 1 / 1 (1 / 1) | 1 / 1 (1 / 1) |
| k, with memory | 0.0369, 0.0831 (0.036, 0.081) | 0.0381, 0.0858 (0.037, 0.083) |

Fine code over the four ramps 31.0..68.6 % (29.4..67.5 % before), hold pole 0.556 (0.55 before),
every figure within its row. The peaking at N = 31, 1 ps rises from 0.66 to 0.75 dB; the other
peakings fall.

And at fast (`signoff sim signoff/wakto.toml model --corner fast`, 2026-12-22, commit b2aaa1c,
block decks 339 s; transfer and loop figures at -40 C):

| temperature | pp_offset (mV) | pp_pole | pp_step_pos / pp_step_neg (mV/ps) | pp_clip (ns) |
|---|---|---|---|---|
| -40 C | -2.20 | 0.475 | 0.2037 / 0.2144 | 0.801 |
| 27 C | -0.42 | 0.472 | 0.2041 / 0.2154 | 0.792 |
| 125 C | +3.25 | 0.487 | 0.2173 / 0.2244 | 0.760 |

| figure | N = 32 | N = 31 |
|---|---|---|
| bw_mhz at 1 / 3 / 10 ps | 1.75 / 1.83 / 1.90 (1.57 / 1.70 / 1.74) | 2.09 / 1.99 / 1.94 (1.97 / 1.86 / 1.80) |
| peaking_db at 1 / 3 / 10 ps | 1.33 / 0.87 / 0.51 (0.83 / 0.90 / 0.57) | 0.66 / 0.71 / 0.56 (0.85 / 0.79 / 0.59) |
| ramp_lol, up / down | 0 / 0 (0 / 0) | 0 / 0 (0 / 0) |
| ramp_fine_min_pct, up / down | 49.8 / 49.8 | 50.2 / 42.4 |
| ramp_fine_max_pct, up / down | 55.3 / 55.3 | 55.7 / 48.6 |
| calfail_flag, above / below | 1 / 1 (1 / 1) | 1 / 1 (1 / 1) |
| k, with memory | 0.0418, 0.0795 | 0.0431, 0.0821 |

Fine code over the four ramps 42.4..55.7 % (42.0..55.3 % before), every figure within its row. The
peaking at N = 32, 1 ps rises from 0.83 to 1.33 dB (row: at most 1.5 dB), with sigma_e 0.99 ps in that
sweep against 0.81 ps at N = 31. That is the 1 ps transfer's known dependence on where the fine code
settles (doc/model.md, doc/notes/model-transfer-fast.md: 1.36 dB in an earlier measurement at fast),
not yet shown to be so for this run; the 3 and 10 ps sweeps at N = 32 peak at 0.87 and 0.51 dB.

Not run: the loop bench on these parameters (model_error_pct and the ten-cycle comparison against
the transistor runs).
