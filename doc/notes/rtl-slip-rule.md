# Controller: a held bang-bang sign read as a cycle slip

The controller's slip rule called a loss of lock when one bang-bang sign held for a whole lock
window in two windows in a row. Closed around the loop model (`model/typical.params`, KI = 3) it
failed twice:

1. Every 2 ms temperature ramp raised the loss-of-lock flag, 7 to 9 times a ramp at both ratios and
   in both directions, each time with the count at 1023..1025 and the detector's error within
   2 ps (doc/notes/model-ramp-slip.md). Near an integer fine code the sigma-delta pulses only every
   few tens of cycles, and the proportional path brings the feedback edge back to the bang-bang
   threshold from one side over 40 to 70 cycles, so one sign holds for two 32-cycle windows in lock.
   In auto mode each loss sent the controller back to the band search.
2. Started 60 fine codes off in manual tracking, the loop slipped cycles for the whole run while
   locked set again and again (8 times in 8000 cycles), since a beat puts both signs into every
   32-cycle window.

Cause: a held sign says nothing about a slip, and both signs in a window say nothing about its
absence. A slip is a feedback cycle gained or lost against the reference, which only a count of
edges shows.

## Fix

The lock detector counts the feedback edges in each lock window as well as over the 1024-cycle
window. A window whose edges differ from its cycles is a slip; lock needs four windows in a row
that are exact and hold both signs; a slip while locked is a loss of lock. A held sign only
clears the run of good windows. The count rule (error > 2 over 1024 cycles) and the rail rule
stay.

A window count must be exact in lock, where the fb rising edges sit within a few ps of the rising
clk edges. Sampled on the rising edge, the Gray word would read an edge early or late as the fb
edge falls on one side or the other, and the lock windows would come out an edge short or long.
The synchroniser now samples on the falling edge of clk, 4 ns from every fb edge in lock, with two
falling-edge flops (a full period to resolve a metastable sample out of lock) and the decoded count
registered on the next rising edge. The latency (2.5 periods from the sample to the detector) is
the same at both ends of every window and cancels; against the signs (2 periods from their reference
edge) it only moves a slip near a window's end into the next window. The window length is the cycles the
window ran, so a lock_win write within a window is no slip.

## Runs

All on commit dfd2aa1, 2026-12-22, model with `model/typical.params` (typed typical figures, not a
block measurement), KI = 3.

| run | before (commit 260d7d1) | after |
|---|---|---|
| `make -C rtl test` | 71 passed | 79 passed, 0 failed |
| `make -C rtl reset` | reset_unknowns = 0 | reset_unknowns = 0 |
| `make -C rtl synth` | 1726 cells, 303 flops | 1827 cells, 325 flops, clean |
| `make -C model logic` (9 s) | failures = 0 | failures = 0 |
| ramp_lol N = 32, -40 -> 125 / 125 -> -40 C | 9 / 7 | 0 / 0 |
| ramp_lol N = 31, -40 -> 125 / 125 -> -40 C | 9 / 8 | 0 / 0 |
| ramp fine N = 32, -40 -> 125 / 125 -> -40 C (%) | 25.1..75.3 | 52.5..72.5 / 31.4..51.4 |
| ramp fine N = 31, -40 -> 125 / 125 -> -40 C (%) | 25.1..75.3 | 49.4..69.0 / 28.2..47.8 |
| locked rises, step run 60 fine codes off, 8000 cycles, N = 32 / 31, +60 and -60 | 8, 8 / 8, 8 | 0, 0 / 0, 0 |

The ramps came from `wakto.model.ramp` at both ratios and in both directions (four vvp processes,
64 s), and again inside `python3 -m wakto.modelbench --params model/typical.params --temp 27`
(145 s) with the same figures; the transfer figures of that run equal those in doc/model.md
(1 ps: 1.72 MHz and 0.89 dB at N = 32, 1.75 MHz and 0.89 dB at N = 31). The step runs used
`wakto.model.simulate` with the step scenario at 27 C from the preset codes with fine moved by
+-60, the before column from a scratch copy of the earlier RTL compiled outside the tree. In those
runs the loop still slips for the whole 8000 cycles (the fine code walks only two codes in 8000
cycles at KI = 3 once the acquisition phase ends), and loss of lock is raised by the count at
cycle 1327. Started 20 codes off, lock set in none of the four runs with either rule: three slip
for the whole run, and in the fourth (N = 31, -20) the proportional path holds the frequency from
cycle 2800 with the phase error near 300 ps and the sign late.

The planted fault tests/faults/lol_cleared_by_read.patch still applies to the RTL, and a copy of
the tree with it applied fails the logic bench in lol_sticky alone (failures = 1).

Not run: the d_cosim deck (ngspice), any corner but the typical parameters, and the tt block
measurement's ramps.
