# Ten-cycle run: the preset misses at slow_cold

## What failed
The loop bench at the crossing slow_cold (`signoff sim benches/crossings.toml loop --corner
slow_cold`, commit ab88c7b, 2026-12-23, schematic) locked and counted right, but the ten-cycle open
run drifted -6.1 / -5.7 ps a cycle (N = 32 / 31; row open_loop_drift, within 1) and the ten-cycle
correction differed from the model's by 47.7 % at N = 32 (row tencycle_model, at most 30).

## Cause
There the whole deck runs about 0.7 % faster than the tank fit: the first aim run at the fit's
code read 7945.6 ps for 8000 ps, about 40 codes off. The second aim at the code that the fit's
gain predicts read 8002.9 ps, and the preset came from the secant of the two runs, 39 codes wide;
the fine bank's gain is not constant over that span, and the preset missed by about 4 codes. At
the sign-off corners the first preset lies 1.36 to 12 codes off and the secant holds (open drift
within 0.8 ps a cycle in the CI run of ab88c7b).

## Fix
Not made yet: a third aim run at the nearest integer code whenever the second preset still lies
1.5 codes or more from its aim, so that the last secant is at most a few codes wide. The case is
listed in signoff/pending under crossings_loop.
