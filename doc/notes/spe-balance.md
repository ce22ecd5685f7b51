# spe bench: the static phase error read on a transient

## What failed
The spe bench started at the fit's code, wrote a 64-cycle acquisition phase and read the mean
error over the last 40 of 110 cycles. In the CI run of fdcd3d2 it gave +2.87 / +14.18 / -1.13 ps at
tt / slow / fast, while the loop bench's locked settling runs of the same run balanced at
+1.71 / +2.04 / +1.05 ps (N = 32). The row passed, but on the wrong figure.

## Cause
With a bang-bang integral path the locked loop rests where the retiming flop is half early. The
pump's zero-error step only sets where vh rests, and the integral path takes it up by moving the
fine code until the oscillator runs on frequency with vh there. At slow that is about 2 codes
(vh rests about 14 to 16 mV under vcm), which the integral path had not finished in 110 cycles:
the bench read the proportional path holding a frequency error, not the flop's balance.

## Fix
- The bench starts at the rest code: the fit's code less the code that vh's rest is worth, from a
  zero-error deck of the proportional path that the bench runs itself (16 cycles, the varactor's
  gates held at their bias as in the settling deck). At slow the vcm node still settles after 16
  cycles (vh moved 0.41 mV in the last), so the last three readings are extrapolated as a
  geometric settling (`blocks.settled_level`).
- It pulls in with the x64 steps of a 64-cycle acquisition at KI 6 (0.047 code a cycle), written
  through the register port, and from edge 40 tracks at KI 63: the write of a 4-cycle acquisition
  there ends the pull. Two tries came first. A 16-cycle acquisition at KI 8 followed the start's
  first signs the wrong way at slow (code 130.03 pulled to 129.3) and took 151 cycles. KI 63 alone
  from edge 6 (no pull) took 61 to 80 cycles at slow, but in the whole sign-off run of b051f07 a
  mismatch sample at tt and one at slow started more than two codes from their rest (the
  zero-error deck draws its own mismatch, not the settling deck's) and had not settled in 300
  cycles, 0.0077 code a cycle: both runs failed.
- A simulation monitor beside the controller in d_cosim (rtl/balance_monitor.sv) ends the run once
  the integral path's mean code over a whole limit cycle (from one late-to-early turn of the sign
  to the next at least 8 cycles later) stays within 0.02 code of the cycle before's. The bench reads
  the mean error over those two limit cycles. A run that has not settled in 400 cycles fails.

## Runs
- `signoff sim signoff/wakto.toml spe_convergence --corner slow --samples 0` on the tree of 46c3a0c
  (schematic, 2026-12-24 01:30 to 01:47): balance +2.12 ps with the bench's schedule (111 cycles),
  +1.69 ps from the fit's code 2.3 codes away (110 cycles), +1.83 ps with no pull (80 cycles),
  +1.93 ps after the product's 256-cycle acquisition at KI 3 (296 cycles), +2.01 ps at KI 32 after
  the pull (145 cycles). The largest difference is 0.42 ps: the figure does not hang on the start,
  the acquisition or KI. The same bench on b051f07 (2026-12-23 23:55), with no pull as the bench's
  schedule and a 16-cycle acquisition at KI 8 as a variant, gave +1.81 to +2.26 ps (largest
  difference 0.46 ps).
- `signoff sim signoff/wakto.toml spe --corner tt` on the tree of 46c3a0c (2026-12-24 01:30 to
  01:46): +1.34 ps, samples -0.62 to +4.65 ps, 90 to 139 cycles; the sample that failed with no
  pull settled in 136 cycles at +1.47 ps.
- The loop bench's settling runs on 9251ce1 balanced at +1.39 / +1.74 ps at tt (N = 32 / 31).
- The first version of the bench (16-cycle acquisition at KI 8, rest code from the small-error
  deck with the tank's swing) at tt on 3d4aae7 with ten samples: +1.54 ps, samples -0.50 to
  +5.08 ps, 74 to 210 cycles.
