# Loop bench: the comparison model's proportional path with the varactor still

The loop bench compares the model with the settling run, whose oscillator is the behavioural
phase-domain level: the proportional path's varactor there sees its bias and vh, with no tank
swing. The model's proportional-path parameters came from block decks that drove the varactor with
the tank's measured swing (sine sources, after an oscillator run of the whole tank at the fit's
code). With the swing, vh rests elsewhere than in the settling deck, so the model was fitted to a
different operating point from the run it is compared with. At fast this gave
model_agreement 17.45 / 18.24 % and tencycle_model 19.67 / 23.48 % in the CI run of 82bcea6, close
to their 20 % and 30 % limits.

Fix (5edf903): the loop bench's block decks hold the varactor at its bias with no swing, as the
settling deck does, and the oscillator run before them is gone. The model bench keeps the swing in
its own block decks, as it models the loop around the tank. At tt the decks gave pp_step_pos 0.1605 mV/ps in place of
0.1860, pp_step_neg 0.1982 mV/ps in place of 0.1956, pp_offset -0.79 mV in place of -1.12 mV and pp_pole
0.517 in place of 0.503. The settling run starts at the rest code that these give (122.329 in
place of 122.401 at N = 32), so its trajectory and its residual move too.

Figures over N = 32 and 31, before (CI run of 82bcea6) and after (CI run of 4169e29), schematic:

| row | tt | slow | fast |
|---|---|---|---|
| model_agreement (at most 20 %) | 6.97..7.47 -> 10.53..10.94 | 7.14..7.36 -> 8.09..8.75 | 17.45..18.24 -> 5.43..5.99 |
| tencycle_model (at most 30 %) | 5.24..10.60 -> 1.54..3.96 | 3.76..8.86 -> 0.04..0.31 | 19.67..23.48 -> 0.39..1.64 |
| lock, residual (at most 20 ps) | 3.30..3.90 -> 3.30..3.46 | 3.71..3.99 -> 3.61..3.66 | 2.39..2.75 -> 3.53..3.97 |

The ten-cycle runs on transistors, and with them count, correction, power and open drift, do not
depend on these parameters and read the same.

Every row stays met; model_agreement at tt rose and at fast fell.
