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
To be filled from the loop bench's runs of this change.
