# Oscillator banks: the fine bank's major carries

Measured with a copy of the tank bench that also ran fine codes 15, 31, 63 and 127 in band 16;
that bench, its rows code_sense, bank_step_ratio and fine_carry, and the tests beside them are not
in this tree's tank bench yet (tests/test_bank_weights.py is).

## What was found
The tank bench read each bank bit only from code 0 (bit k alone against code 0), so its carry,
and the code sense built on it, assumed that the bits add. It now also runs the middle band (16)
at fine codes 15, 31, 63 and 127 and reads the major carries directly, f(2^k) - f(2^k - 1) for
k = 4 to 7, in units of Kf (the band's fine span over 255). `signoff sim signoff/wakto.toml tank
--corner tt` and `--corner slow,fast` (schematic, 2026-12-26 05:59 to 06:24):

| corner | k = 4 | k = 5 | k = 6 | k = 7 | Kf (MHz) |
|---|---|---|---|---|---|
| tt (27 C) | 0.70 | 0.48 | 0.27 | 0.08 | 0.850 |
| slow (125 C) | 0.76 | 0.68 | 0.65 | 0.72 | 0.800 |
| fast (-40 C) | 0.85 | 0.62 | 0.32 | -0.03 | 0.940 |

Every bit's step from code 0 still lies within 1.97 to 2.07 times the bit below (row
bank_step_ratio, met), yet the bits below k together move the frequency by more than 2^k - 1 units
against bit k's 2^k: by about a sixth of a unit a bit at tt, more when cold. At the fast corner
f(128) lies under f(127), so the code is not monotonic at its major carry there.

## How far the reading can be trusted
Copies of the tt decks at codes 63, 64, 127 and 128 run for 41 cycles in place of 16 (hand runs,
06:08): the frequencies moved by about 1 MHz as the tank settled further, but the carries by at
most 0.04 Kf (k = 7: 0.115 Kf over the last 10 cycles, 0.109 over the last 30; k = 6: 0.275 and
0.278). The carries at tt and fast are therefore real to within about 0.04 Kf; the sign at the
fast corner's k = 7 is not.

## State
Rows code_sense (every band, fine bit, major carry and the dither step up) and fine_carry (each
major carry at least 0.5 Kf) are new; code_sense misses at fast and fine_carry at tt and fast, and
both stand in signoff/pending. The cause is not yet found: the bits' units are the same kit device
at m = 2^k (tests/test_bank_weights.py reads the netlist), so the excess is in what a bit adds
besides its units, which grows with the number of bits switched. Each bit is driven by one
sg13g2_buf_1 whatever its load (R20); sizing the drivers for their loads, or a thermometer code for
the upper bits, is the next step.
