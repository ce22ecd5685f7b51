# Decks with the controller: ngspice's tighter truncation tolerance

## What was seen
The loop bench's whole transistor deck cost about 9.5 CPU-seconds a nanosecond, about three times
the tank deck's, though it holds only about 1.7 times the transistors. `rusage all` on 15 ns of the
closed ten-cycle deck (ten32 of the CI run of ab88c7b at tt, 2026-12-23): 5051 time points, 931 of
them rejected, 3.4 Newton iterations a point; the tank-level deck ran at its fixed 5 ps step with
one rejected point. The accepted steps of the whole 102 ns run fell to 1 to 2 ps at every zero
crossing of the tank, twice a cycle, all through the run.

## Cause
Hand runs of that 15 ns deck, each changed in one thing (schematic, tt):

| deck | time points | rejected | transient CPU |
|---|---|---|---|
| as in the bench | 5051 | 931 | 104 s |
| controller bridges and d_cosim removed, its outputs from fixed sources | 3045 | 2 | 68 s |
| as above, plus one idle adc_bridge on the supply | 5221 | 935 | 110 s |
| as above, with `.options xtrtol=7` | 3045 | 2 | 78 s |
| as above, with `.options trtol=7` | 5221 | 935 | 120 s |

As these runs show, an event-driven instance in a deck makes ngspice replace the truncation
tolerance TRTOL (7, the value every other deck here runs with) by its option xtrtol, whose default
is 1. That tightens the step control of the whole analog part sevenfold, where only the bridges'
thresholds are event driven. The settling deck, phase-domain oscillator and transistor detectors,
showed the same: 200 ns took 68 s with 11415 time points, and 36 s with 5331 at xtrtol = 7.

## Fix
The whole deck (start, aim, closed and open runs of the ten-cycle chain) sets `.options
xtrtol=7`, so its analog part runs with the same TRTOL as the tank, block and detector decks. Its
maximum step is as before, 5 ps, 50 steps of a 4 GHz cycle, and with TRTOL 7 the deck takes that
step nearly everywhere, as the tank deck does.
The bridges' thresholds are unchanged; the controller reads them once a reference cycle.

The settling deck keeps ngspice's xtrtol of 1. It was tried with 7 as well, and that is not
accurate enough there: its maximum step is 50 ps, and with TRTOL 7 the detector's and pump's pulse
edges are resolved coarsely enough to move static figures. The loop bench with both decks at 7
(`signoff sim signoff/wakto.toml loop --corner slow|fast`, 2026-12-23 08:46, schematic) missed two
rows the CI run of ab88c7b met: at slow, N = 31, lock_flag 0 with balance 4.28 ps and residual
7.21 ps (1.74 and 3.45 ps with xtrtol 1); at fast, N = 31, model_agreement 20.2 % against 20
(18.4 %).

Loop bench, both decks at 7, against the CI run of ab88c7b (xtrtol 1 in both), at tt
(`signoff sim signoff/wakto.toml loop|spe --corner tt`, 2026-12-23 08:26, schematic, the two
benches side by side on eight cores): the loop bench used 67 CPU-minutes (107 on ea87f3d) and the
spe bench with its ten mismatch samples 43 (96). N = 32 / 31:

| figure | xtrtol 1 | xtrtol 7 | limit |
|---|---|---|---|
| residual_ps (settling run) | 4.30 / 3.90 | 3.75 / 2.63 | lock: 20 |
| model_error_pct (settling run) | 6.9 / 7.5 | 8.8 / 9.3 | 20 |
| static_phase_error (spe, no mismatch) | 2.87 | 2.27 | 20 |
| preset_code (aim runs) | 123.95 / 130.96 | 125.26 / 132.20 | |
| open_drift_ps | -0.12 / +0.28 | +0.05 / +0.23 | within 1 |
| tencycle_correction_ps | 45.48 / -57.67 | 43.53 / -57.24 | |
| tencycle_model_pct | 7.6 / 6.0 | 12.4 / 5.2 | 30 |
| power_mw | 6.94 / 6.90 | 6.94 / 6.90 | 30 |

The ten-cycle figures of the same runs at slow and fast, the whole deck at 7 (the settling
figures of those runs are not kept, as above): slow open_drift_ps +0.18 / +0.28, tencycle_model_pct
8.9 / 3.6; fast open_drift_ps +0.18 / +0.67, tencycle_model_pct 23.3 / 18.9; power, count and
correction met. At the same code the whole deck runs about 1.3 fine codes slower at 7 than at 1
(tt), a numerical shift of the tank's period that the aim runs take up; the ten-cycle correction
moved by 2 ps of 45 at tt, N = 32. Whether 7 or 1 is nearer the converged answer was not run (a
deck at a smaller maximum step would tell).

## The spe bench at 7 (not kept)

A later try put only the spe bench's settling deck at 7 (doc/notes/ci-time.md, attempt 5): half
the CPU time, but against a run at a third of the relative tolerance, xtrtol 1 stays within about
1 ps a cycle and 7 errs by up to 5 ps, and a mismatch sample's spread tripled. Both settling
decks stay at 1.
