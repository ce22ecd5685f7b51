# Loop bench: the lock flag never sets at slow

## What failed
The CI run of 399b46c printed lock_flag = 0 at the slow corner for both ratios. A rerun of the loop
bench alone (`signoff sim signoff/wakto.toml loop --corner slow`, schematic, 2026-12-22 13:05 to
13:23, commit 399b46c) gave the same: "locked never" at N = 32 and N = 31, residual 9.5 / 9.9 ps,
balance +8.3 / +8.8 ps over the last 100 cycles.

The bang-bang flop's sign, read at every reference edge of both settling runs, was "late" in every
cycle from the step to the end (250 cycles): the error sat at +7 to +10 ps, above the flop's
limit cycle, so no lock window held both signs. The fine code rose 1.2 codes during the 64-cycle
acquisition phase (x64 steps) and then 0.0006 codes a cycle (KI = 3).

## Cause
The pump's zero-error step at slow (125 C). With vh = vcm - 10 mV after the acquisition phase and
the measured slope and pole (0.158 mV/ps, 0.55), the transistor loop's balance at +8 ps means a
zero-error step near -6 mV a cycle. The integral path must then move the fine code until vh rests
at offset / (1 - pole), about -13 mV, or 1.8 codes (Kvp 117 MHz/V, Kf 0.83 MHz) before the
bang-bang flop sees both signs. The settling run had written a 64-cycle acquisition phase to save
simulation time; 64 cycles of x64 steps (0.023 codes a cycle) move 1.5 codes at most. At tt the
step is near -1.6 mV (0.5 codes) and the flag set.

## Fix
The settling run keeps the product's 256-cycle acquisition phase (up to 6 codes) and writes 16-cycle
lock windows, so that lock can set 64 cycles after the acquisition phase ends; the run is 340
cycles long (250 before). The spe bench keeps its 64-cycle acquisition: it reads the detector's and
pump's balance before the integral path has taken up the step.

The zero-error step itself is the pump's, and stays: it is within the static-phase-error row
(spe +9.7 ps at slow in the CI run of ddfacf5) and the integral path takes it up.
