# Model bench: a shorter lead into the small-error deck moved the fast corner's bandwidth

## What failed
The proportional path's small-error deck was cut from sixteen to eight zero-error cycles before its
planted errors, to save about 12 CPU-minutes of sign-off. At tt the model bench's figures barely
moved (bandwidth_typical 1.8976 to 2.1005 MHz against 1.8978 to 2.0927 MHz, hand run 2026-12-24
10:35). In the fresh-clone CI run of 0868fd8 (started 14:34) the fast corner then failed two rows:
bandwidth 3.200 MHz against at most 2.8 and peaking 1.725 dB against at most 1.5, both from the
transfer at N = 32 with 1 ps of modulation. That transfer is ragged (+1.73 dB at 2.33 MHz, -8.05 dB
at 3.64 MHz), and at -40 C the fitted offset had moved from -6.49 to -2.22 mV.

## Cause
With 1 ps of modulation the bang-bang loop's gain rests on a few dithered code steps, so a small
change of the proportional path's fitted offset and clip moves the whole measured transfer. The
eight-cycle lead left the vcm node still settling in the cycles the fit reads.

## Fix
The lead is back at sixteen cycles, the figures of the CI run of 67f1f53. How much the 1 ps
transfer moves with the parameters, and whether it needs more reference cycles, is not examined yet.
