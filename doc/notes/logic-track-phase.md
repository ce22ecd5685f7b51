# Logic bench: no lock from a start phase 3.5 ns off

## What failed
The CI run of f09d397 printed logic.failures = 2: cases track_phase_0 and track_phase_7 (TRACK
entered with the feedback's first edge 3.5 ns before and after the reference's, manual warm start
at the cold start's codes) set no lock in 6000 cycles, ending at +10.0 and -21.7 ps. The same
bench on 94b0194, before the x8 quarter of the acquisition phase (08de764), passed every case.
A sweep of 48 start phases over the cycle (the bench's own task with PHASES = 48, run by hand,
not kept) failed from 3.08 to 3.92 ns off at both ends on f09d397, and at +3.92 ns on 94b0194.

## Cause
A trace of the case at -3.92 ns: x64 slews the phase for about 175 cycles, with the fine code
falling from 128.5 to 124.5, and the error crosses zero at cycle 180 with that frequency offset.
The x8 quarter begins at cycle 192, the phase overshoots to +85 ps, and from there the
proportional path holds the offset (4 codes) as a static error near +80 ps with one bang-bang
sign; the x1 step (KI = 3, 0.0004 code a cycle) needs about 7000 cycles to walk it off. Before the
x8 quarter, x64 ran 64 cycles longer and took up most of the overshoot, except at the very edge of
the cycle.

## Tried and not kept
- x8 in the last quarter only on a cycle whose sign reversed within the last 16 or 24 cycles, the
  count waiting at three quarters otherwise: the 8 bench phases passed, the 48-phase sweep still
  failed at -3.92 and -3.75 ns and +3.92 ns (the crossing came just before the quarter).
- x64 counted from the first sign reversal when it came after the first quarter: the first
  reversal came within a few cycles in the far-off cases too, and -3.92 to -3.42 ns failed.
- x8 after 32 equal signs in tracking: every phase locked, but the model bench at tt (schematic
  block parameters, `signoff sim signoff/wakto.toml model --corner tt`, 2026-12-22 20:20) gave
  peaking 2.90 dB at 3 ps modulation (limit 1.5): under modulation the sign holds for tens of cycles
  and the x8 step changes the loop. On the model with model/typical.params (N = 32), the
  threshold's effect on peaking at 3 / 10 ps modulation: none 0.90 / 0.65 dB, 32 cycles
  3.48 / 2.18 dB, 128 cycles 0.90 / 1.90 dB, 512 cycles 0.90 / 0.65 dB.

## Fix
KI x8 after the acquisition phase while 512 or more signs in a row are equal, until the sign
reverses (rtl/controller.sv, `long_run`; testbench checks of the x1 and x8 steps both ways).
The logic bench passes all 16 cases, and the 48-phase sweep locks from every phase. In the
settling runs of the CI run of a085826 and the tt run of the loop bench after aca9034 the longest
run of one sign after the acquisition phase was 23 cycles, so those runs are unchanged. The model
bench with the fix met every row at tt, slow and fast (`signoff sim signoff/wakto.toml model
--corner tt|slow|fast`, schematic, 2026-12-22 20:48 to 20:59): peaking at most 0.79, 0.75 and
1.29 dB, bandwidth 1.90 to 2.09, 2.04 to 2.26 and 1.75 to 2.08 MHz at tt, slow and fast.
