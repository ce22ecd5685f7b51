# Controller: lock could not set before the acquisition phase ended

## What failed
CI's run of 86af421 (cells and benches of 814fa13, which CI had passed in 6319 s) did not end
within CI's 7200 s. The loop bench held 280 of the 540 CPU-minutes of the command benches in the
last idle fresh-clone run (811b2b7), and half of that was six settling runs of 340 reference cycles
each, about 24 CPU-minutes apiece (doc/notes/ci-time.md).

## Cause
The lock windows started only when the acquisition phase ended. With the product's 256-cycle
acquisition and 16-cycle windows the flag could not rise before edge 322, so every settling run
had to reach 340 cycles, although the loop had settled within about 30 cycles of the step. The
architecture decides lock from the tracking loop within about 100 cycles, so that the settling
run can show it; the detector did not.

## Fix
- rtl/lock_detector.sv takes two enables: `track` (TRACK, acquisition phase included) runs the lock
  windows and the slip check in lock; `run` (after the acquisition phase) arms the count and rail
  checks as before. Four good windows in a row from the start of TRACK set lock while the x64 steps
  still run. The controller's testbench has a case for it (lock after four 16-cycle windows inside a
  256-cycle acquisition phase, held through the x8 quarter into x1 tracking); it fails on the
  earlier detector.
- The loop bench's settling run ends 100 reference cycles after lock sets: rtl/lock_hold_cosim.sv,
  a bench-only wrapper around controller_cosim, raises `held` once locked has stayed high with lol
  low for 100 edges, and the deck stops there. The residual and balance are read over those last
  100 cycles, all in lock, and the lock flag at the end. A run whose lock never lasts still ends at
  340 cycles and fails row lock_flag.
- The spe bench is unchanged: its runs end on the balance monitor.

## Figures
Loop bench at tt, slow and fast together (`signoff sim signoff/wakto.toml loop --corner
tt,slow,fast`, the tree committed as 9aa0459, schematic, 2026-12-27 07:24 to 08:17, beside
the transfer, bbflop, flow, model and spe benches on the same eight cores), against the fresh-clone
run of 811b2b7 (same cells, lock windows after the acquisition phase, 2026-12-26 21:02):

| corner, N | lock from edge | cycles run | residual (ps) | balance (ps) | before: residual, balance at 340 cycles |
|---|---|---|---|---|---|
| tt, 32 | 114 | 214 | 4.05 | 1.31 | 3.51, 1.32 |
| tt, 31 | 98 | 198 | 2.74 | 1.37 | 2.69, 1.32 |
| slow, 32 | 194 | 294 | 3.17 | 1.72 | 3.24, 2.07 |
| slow, 31 | 114 | 214 | 4.50 | 1.86 | 3.21, 2.07 |
| fast, 32 | 114 | 214 | 4.55 | 1.34 | 2.27, 1.12 |
| fast, 31 | 146 | 246 | 4.90 | 0.01 | 1.91, 0.64 |

- The lock flag is 1 at the end of every run. The residual is now read over the 100 cycles after
  lock, most of them inside the acquisition phase, where the x64 and x8 steps' limit cycle is wider
  than the x1 loop's: it rose by up to 3 ps and stays under a quarter of the 20 ps limit.
- The step response, and so model_agreement (6.9 to 11.4 %), is unchanged: the run is the same until
  lock. The ten-cycle runs, count, correction, drift and tencycle_model are untouched.
- The six runs hold 1262 reference cycles against 2040: 38 % fewer time points. Their CPU in this
  crowded run (1182 to 1669 CPU-s a run) does not compare with an idle run's.
- The logic bench (16 cases) and the RTL tests passed; the planted lol_cleared_by_read fault still
  fails logic_bench (hand run on a patched copy). The flow's slack: setup 0.7824 ns, hold 0.0593 ns.
- The fresh-clone `.ci/run` of 9aa0459 (2026-12-27 08:37) gave the same loop figures at every
  corner (the runs are deterministic): lock 2.74 to 4.90 ps, lock_flag 1, model_agreement 6.9 to
  11.4 %; README.md and doc/datasheet.md carry that run.
