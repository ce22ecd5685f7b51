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

## Fix (recommended, not made here)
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
