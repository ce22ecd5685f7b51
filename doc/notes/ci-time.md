# CI time: sign-off no wider than the cores

## Cause

Sign-off starts every command bench at once (`-j 40`, 37 runs with the mismatch samples), and
until fe525a1 each bench ran its own simulations side by side: the loop bench six, the tank bench
four, the model bench two, and the tank, spe, model, spur and flow benches at nice 10 behind the
loop benches. On a slower machine of this kind (R24) 48 ngspice runs shared eight cores 93
minutes in. The loop bench at tt used 156.6 CPU-minutes inside that run against 105.4 alone on
the same machine, the niced spe benches and the flow reached their wall-clock limits with no
value, and the spec check stopped at its 7200 s bound. Every bench's wall limit then depends on
what else runs, and a crowded machine pays for the crowding in CPU time as well.

## Fix

- Every simulation that a command bench starts waits for a slot of one pool for the machine, one
  slot a core (`benches/wakto/cpu.py`; its size is the cores the process may use, or
  `WAKTO_CORES`). The slots are locked files, so a bench that dies frees them. ngspice runs that
  sign-off starts itself (the deck benches) take no slot but count against the pool while they run.
- Waiting runs start by rank: first the logic bench's single Icarus run of seconds (its bench has a
  20-minute wall limit), then the loop benches' chains, then the flow (two slots, as it runs two
  threads), the model and spe benches, then the tank and spur benches.
- No bench runs niced.
- The unit tests, which `make test` runs beside sign-off, take slots of a private pool that counts
  no outside simulation, so that they do not wait behind sign-off.
- The loop bench's comparison model takes the proportional path from block decks with the
  varactor held at its bias, as in the settling deck, so the oscillator run that gave them the tank's
  swing is gone. This moves three loop rows (doc/notes/loop-model-varactor-swing.md).

The first whole run of the pool (347e448) failed only on the logic bench. Its run waited behind the
loop chains until the bench's 20-minute limit had passed, and the unit tests took 3934 s in place of
184 to 327 alone, since their own short runs waited in the same pool. Both were mended in 4169e29.

## Tried and not kept

- A settling run that writes a 64-cycle acquisition (LOOP.acq = 1, as a host can) and ends 102
  cycles after the lock flag rises (5edf903, loop bench at tt, 16:29 to 17:35, schematic). The
  loop settled within about 30 cycles, but at N = 31 the flag rose only at cycle 321, and at
  N = 32 it had not risen by cycle 340. After a short acquisition the x1 step leaves one bang-bang
  sign held for hundreds of cycles, so the four 16-cycle windows with both signs that set the flag
  come late (doc/notes/loop-lock-slow.md). The deck's `resume` after a run that had reached its end
  also started the run again, which then failed on its used Icarus image, after 3874 CPU-s. The
  settling run keeps the product's 256-cycle acquisition and its 340 cycles.
- A shorter open ten-cycle run was not tried. In the open run the integral path still pulls at
  x64 on the planted error, so its error is not a straight line, and a drift over fewer cycles
  taken on to cycle 10 would misstate the correction by a few ps, for about 5 CPU-minutes a corner.
- The spe bench's mismatch samples started at the nominal run's balance were not tried: the
  samples run beside the nominal run, which has its balance only at its end.

## CPU-minutes of each bench

CPU-minutes of each command bench's child runs as the benches print them, before (the fresh-clone
`.ci/run` of 82bcea6, 2026-12-25 06:36, on the developers' machine of that morning) and after (the
fresh-clone `.ci/run` of 4169e29, 2026-12-25 18:59), tt / slow / fast:

| bench | tt | slow | fast | sum |
|---|---|---|---|---|
| loop | 74.9 -> 59.6 | 70.6 -> 57.6 | 79.0 -> 59.1 | 224.5 -> 176.3 |
| spe | 6.4 -> 5.9 | 7.0 -> 6.0 | 9.8 -> 10.7 | 23.2 -> 22.6 |
| spe, ten mismatch samples at tt | 77.7 -> 73.7 | | | 77.7 -> 73.7 |
| model (jitter decks at tt) | 22.4 -> 22.9 | 20.3 -> 19.9 | 20.8 -> 20.9 | 63.5 -> 63.8 |
| tank | 4.2 -> 5.3 | 4.9 -> 6.2 | 6.1 -> 6.8 | 15.2 -> 18.4 |
| spur | 2.3 -> 2.8 | 2.1 -> 2.1 | 2.6 -> 2.9 | 7.0 -> 7.9 |
| spur, ten mismatch samples at tt | 23.2 -> 25.0 | | | 23.2 -> 25.0 |
| flow (no corner; user and system of all its processes) | 13.7 -> 13.9 | | | 13.7 -> 13.9 |
| logic (no corner) | not printed -> 0.2 | | | -> 0.2 |
| all command benches | | | | 448.0 -> 401.7 |

The deck benches (divider, phases, bbflop, bias) and the pump-mirror fault's model bench at tt are
not counted here, as they print no CPU time. In the run of 347e448, an hour before that of
4169e29 with the same loop bench, the loop benches used 88.0 / 78.3 / 84.5 CPU-minutes.

The machine's speed moves by a quarter or more over a day with no change to the project. The
same settling deck took 1718 CPU-s at 16:30 (5edf903, six runs on eight cores) and 1378 to 1398
CPU-s at 17:55 (347e448, eight runs on eight cores). So the sums above do not measure the fix
alone. On one afternoon of this machine the loop bench at tt of fe525a1 alone (`signoff sim
signoff/wakto.toml loop --corner tt`, 17:04 to 17:45, beside one settling deck of another tree)
used 135.2 CPU-minutes, that of 347e448 inside the whole run 88.0 (17:46 to 18:26), and that of
4169e29 inside the whole run 59.6 (18:59 to 19:32). No other pool width was measured.

The run of 4169e29 took 3770 s after the installs (62.8 minutes), with its 255 unit tests in 248 s
beside sign-off: the 60-minute bound is missed by 2.8 minutes on an idle machine, and the
specification's 30-minute aim by more than half.

## Whole runs

| run | after the installs | spec check | faults | verdict |
|---|---|---|---|---|
| 82bcea6 (before) | 4730 s | 4441 s | 288 s | SIGNOFF OPEN, rc 0 |
| fe525a1 on the slower machine (R24) | stopped at 130 minutes | 7200 s bound | 564 s | SIGNOFF FAIL |
| 347e448 (pool, logic bench starved) | 4268 s with the installs | 3943 s | 318 s | SIGNOFF FAIL, rc 2 |
| 4169e29 (after) | 3770 s | 3412 s | 327 s | SIGNOFF OPEN, rc 0 |
| 811b2b7 (the single capacitor with the slow spur samples and `-j 96`, 2026-12-26 21:02, idle machine) | 5341 s | 4975 s | 363 s | SIGNOFF OPEN, rc 0 |

## Where the CPU time goes, and why exact cuts stop short of the budget

The child runs of the command benches in the fresh-clone run of 4169e29, from each bench's
runs_cpu.txt (CPU-minutes; the flow's 13.9 comes on top):

| runs | CPU-minutes | what fixes their length |
|---|---|---|
| loop settling runs, six of 340 cycles | 86.4 | the product's 256-cycle acquisition, then four 16-cycle lock windows: the flag rose at edge 322, the first it can, at every corner and both ratios in the run of 81ddf21 |
| spe mismatch samples, settling runs | 60.8 | the pull to each sample's rest (40 cycles) and two limit cycles of the balance monitor: 90 to 136 cycles |
| loop ten-cycle open and closed runs, twelve | 57.8 | ten counted cycles after a 20 ns lead, on the whole deck at 5 ps |
| model bench, proportional-path decks with the tank's sine, 18 | 42.3 | sixteen zero-error cycles before the small errors, for the vcm node's slow mode |
| spur mismatch samples | 25.0 | |
| loop ten-cycle start and aim runs | 21.2 | 13 ns, then 24 ns for each aim |
| spe nominal settling runs | 18.9 | as the samples |
| tank bench | 18.3 | |
| everything else | 57.0 | |
| all | 387.7 | |

The settling deck is limited by its events, not by its maximum step. In the settling run of
81ddf21 at tt (N = 32), one locked cycle (edge 300) took 333 time points: 70 of them where the
50 ps maximum step rules, the rest at the edges of ref, the delayed references, the three phases,
the detector pulses and fb. A larger maximum step saves at most a fifth of the points, and the
cosim's adc bridges need it at 100 ps or less (doc/notes/rtl-cosim.md). The cuts that remain
exact have each been run and not kept:
- a shorter acquisition written through LOOP.acq (above): the flag comes later, not sooner;
- xtrtol 7 in the settling decks (doc/notes/xspice-trtol.md): it moves static figures, so it is a
  tolerance, not a time point;
- an eight-cycle lead in the model bench's small-error deck (doc/notes/model-bench-lead.md): the
  fast corner's bandwidth and peaking failed;
- the spe samples with no pull from a start code (doc/notes/spe-balance.md): a sample more than
  two codes from its start had not settled in 300 cycles, since the zero-error deck that gives the
  start draws its own mismatch. Starting every sample at the nominal rest instead would put the
  samples' spread of about 2.6 codes into the start, so it is not shorter either.

What exact cuts are left (one aim run in place of two for the spe runs, which start with no phase
step, about 4 CPU-minutes; the ten-cycle start run on the oscillator level, about 3) sum to under
a tenth of the 100 CPU-minutes that the 300 CPU-minute budget needs. Reaching it takes a change of
the design or of the benches' structure: a stiffer vcm node (a buffer or more decoupling, open
in doc/notes/blocks-vcm-memory.md) would shorten every proportional-path deck's lead, and the
settling runs are bound to the product's acquisition length. The budget and the 60-minute bound
stay open in signoff/pending under ci_time with the figures of the run of 4169e29.

## What is left

Sign-off still holds about 400 CPU-minutes in its command benches, so the 300 CPU-minute budget and the 60-minute
bound need cheaper decks, not a better order. Two settling runs of 340 cycles a corner (the
product's acquisition and the lock detector fix their length) and the ten-cycle chains on the
whole deck are nearly all of each loop bench's 58 to 60 CPU-minutes, and the spe bench's thirteen
settling runs hold 96. The earlier log of twelve whole runs and ten attempts, the spe deck at xtrtol 7 among
them (attempt 5), is in this note's history at fe525a1.

## The two-half proportional path

The cell with two sampling halves (doc/notes/propath-halves.md) was run whole on a fresh clone of
113856f (2026-12-26, idle machine but for that run; spec check 6473 s). CPU-minutes of the command
benches' child runs, before (the fresh-clone run of 058b7ce) and with the two halves, tt / slow /
fast:

| bench | 058b7ce | 113856f |
|---|---|---|
| loop | 74.7 / 72.3 / 83.1 | 115.6 / 108.3 / 119.6 |
| spe | 8.6 / 7.7 / 12.2 | 16.1 / 9.9 / 14.4 |
| spe, ten samples at tt | 87.7 | 127.3 |
| model | 25.8 / 21.7 / 23.0 | 28.2 / 28.3 / 27.8 |
| tank | 4.8 / 5.3 / 6.4 | 5.0 / 5.6 / 6.6 |

The spur bench's runs stopped on an error of its window there (mended since), so its CPU is not
given; alone on the cells it took 2.2 to 4.2 CPU-minutes a run. The settling runs of the loop and
spe benches carry the cost: 344 MOS in the two-half cell against 178, at about 30 CPU-minutes a
340-cycle run. The block decks' lead was cut from sixteen cycles to eight with the stiffer vcm, which
the model bench's 28 CPU-minutes include. The deck benches there also ran at a 5 ps largest step
at first; a 20 ps step halved the transfer bench's CPU with its figures within 1 %. The cells keep
the single capacitor until its clock generator costs less.

The second build with a lighter clock generator (279 MOS, commit 07861b0,
doc/notes/propath-halves-clock.md) was not run whole. Its loop benches, run with the spe, model,
spur and tank benches and hand runs on the same machine (`signoff sim signoff/wakto.toml loop
--corner tt,slow,fast`, 2026-12-26 19:28 to 20:30), took 114.0 / 109.4 / 116.9 CPU-minutes, as
much as the first build's 115.6 / 108.3 / 119.6. A 340-cycle settling run there took 335 time
points a cycle, as the single capacitor's (333 at edge 300, 81ddf21): the cost of the two halves is
in each time point, where every device of the deck is evaluated, not in the number of points. The
settling deck holds 434 MOS with that cell against 333 with the single capacitor, of which the
detector and the decision flop are 132 in either. What the cut of 65 MOS did not buy back needs a
deck of about the single capacitor's size, or loop benches that hold fewer devices in their long
runs.

CPU-minutes of the command benches' child runs in the fresh-clone `.ci/run` of 811b2b7 (the single
capacitor, 2026-12-26 21:02 to 22:32, idle machine but for that run; from each run's
runs_cpu.txt), tt / slow / fast:

| bench | tt | slow | fast | sum |
|---|---|---|---|---|
| loop | 93.0 | 84.5 | 102.8 | 280.3 |
| spe | 7.9 | 6.7 | 10.4 | 25.0 |
| spe, ten mismatch samples at tt | 5.8 to 10.1 a sample | | | 77.7 |
| model | 23.4 | 22.1 | 22.1 | 67.6 |
| tank | 5.1 | 5.8 | 7.2 | 18.1 |
| spur | 2.5 | 2.5 | 2.8 | 7.8 |
| spur, ten mismatch samples at tt and at slow | 2.5 to 3.0 a sample | 2.3 to 2.6 a sample | | 27.2 + 24.0 |
| flow (no corner; the CPU lines of its logs) | about 11.8 | | | 11.8 |
| logic (no corner) | 0.1 | | | 0.1 |
| all command benches | | | | 539.6 |

The single capacitor's loop benches there took 93.0 / 84.5 / 102.8 CPU-minutes against 74.7 /
72.3 / 83.1 in the run of 058b7ce on the same cells and benches: the later run holds the slow spur
samples and starts every run at once (`-j 96`), and the machine's speed moves from day to day, so
the two-half builds' 114 to 120 a corner compare with these only roughly.

## The third two-half build

The third build (true single-phase frame flop and toggle of the cell's own, 223 MOS, commit
e9cfa54, doc/notes/propath-halves-clock.md) was measured against the single capacitor on the
loop bench's settling deck cut to its first 40 cycles (`.tran` to 322 ns, N = 32, tt, each deck
with its cells and controller image copied from a run folder, ngspice with one thread):

| deck | time points | CPU-s alone (2026-12-27 00:30 to 00:40) | CPU-s side by side under load (00:50) |
|---|---|---|---|
| single capacitor (fresh-clone run of 811b2b7) | 13425 | 312.6 | 533.7 |
| second build, kit flip-flops (hand run of 07861b0's cell) | 13654 | 441.8 | |
| third build | 13709 | 338.1 | 575.6 |

The same decks cost 1.7 times as much CPU a point when the machine was loaded, so CPU-minutes
compare only between runs side by side. The hand runs of the third build's loop bench, crowded
with its other benches, took 145.8 / 139.4 / 152.1 CPU-minutes at tt / slow / fast (2026-12-27
02:17 to 03:37). Its fresh-clone `.ci/run` (started 03:18) had not ended at 04:53, 95 minutes in; its
settling runs took 1969 to 2069 CPU-s against 1231 to 1678 in the run of 811b2b7, and its whole-IP
aim runs, where the cell is a small part, 1.25 to 1.6 times as long as in that run, so the machine
itself ran slower that day. The cell is not in the cells until a whole run ends inside the bound.

## CI's run of 86af421 ended at its 7200 s bound

CI passed 814fa13 in 6319 s. Its run of 86af421, whose cells, benches, rows and tests are those
of 814fa13 (only docs and signoff/pending differ), did not end within the 7200 s bound: the same
work took at least 14 % longer on CI's machine that day. An idle fresh-clone run of the same
cells here took 5341 s after the installs (811b2b7). The margin to the bound was too small to
survive the machine's variation, so the work of a run was cut, in what the runs simulate and not in
any tolerance or row:

- **Settling runs end 100 cycles after lock** (doc/notes/lock-in-acquisition.md). The lock windows
  now run from the start of tracking, as the architecture has them, and the loop bench's settling
  run stops 100 reference cycles after lock sets. Its six runs hold 1262 reference cycles in the hand
  runs against 2040 (38 % fewer time points; they were about 144 of the 280 loop CPU-minutes).
- **Transfer deck**: row hold_pole reads only the +100 and -100 ps cases. benches/transfer.sp now
  holds the lead and those two cases (114 ns against 266 ns); the seven-case curve of doc/propath.md is
  the transfer_curve bench, run by hand. Hand run of all six corner-temperature pairs (2026-12-27
  07:25, schematic, loaded machine): 123 to 142 s a run against 499 to 525 s in the run of 811b2b7.
  The hold pole moved by -0.02 to +0.01 (worst 0.548 at slow, -40 C, against 0.558; limit 0.6),
  since each case now follows the lead and not the earlier cases; both decks read the same pole.
- **bbflop deck**: rows bbflop_resolution and bbflop_clock_to_q read the six-cycle sweep; the
  bisection of the balance point (twelve more runs, no row) is the bbflop_balance bench, run by hand.
  Hand run at tt, slow and fast (2026-12-27 07:27, loaded machine): 57 to 59 s a run against 472 to
  479 s, with both rows' figures as before (clock-to-q 0.30273 to 0.71929 ns, resolved 1).

Estimated from the idle run of 811b2b7, the three cuts take about 110 CPU-minutes from about 680
(command benches 540; deck benches about 160 from each run's file times: divider 75, transfer 51,
bbflop 24, phases 11): transfer about 38, bbflop about 21, the settling runs about 54.

The fresh-clone `.ci/run` of 9aa0459 (empty HOME, CI=true, 2026-12-27 08:37 to 10:30) took 6733 s
after the installs: spec check 6260 s, faults 469 s (three caught), 279 unit tests in 546 s beside
sign-off, SIGNOFF OPEN with divider_range alone open. Hand runs of another tree shared the machine
at nice 19 for part of it (deck benches 08:39 to 09:30, two divider runs 10:01 to 10:14). The
machine ran slow that day: runs this change did not touch took 1.35 to 1.6 times their CPU in the
run of 811b2b7. CPU-minutes of the command benches' child runs (runs_cpu.txt), tt / slow / fast,
and of the deck benches (file times):

| bench | 811b2b7 (2026-12-26, idle) | 9aa0459 (2026-12-27) | ratio |
|---|---|---|---|
| loop | 93.0 / 84.5 / 102.8 | 91.8 / 95.6 / 107.4 | 1.05 (with its cut) |
| spe, ten samples at tt | 77.7 | 123.3 | 1.59 |
| model | 23.4 / 22.1 / 22.1 | 35.3 / 32.8 / 31.7 | 1.51 |
| tank | 5.1 / 5.8 / 7.2 | 6.9 / 7.9 / 9.6 | 1.35 |
| spur, ten samples at tt / at slow | 27.2 / 24.0 | 38.4 / 34.9 | 1.44 |
| flow | 11.8 | 25.0 | 2.1 (its wall 3823 s, mostly waiting for slots) |
| all command benches | 539.6 | 667.9 | 1.24 |
| divider (deck) | 75 | 81 | 1.07 |
| transfer (deck) | 51 | 35 | 0.69 (with its cut) |
| bbflop (deck) | 24 | 8 | 0.34 (with its cut) |

Taken at the untouched benches' 1.35 to 1.6, the loop bench's 295 CPU-minutes stand for 185 to 220
on the idle day against 280, and the whole run for about 4200 to 5000 s against 5341. The cuts
hold back about a fifth of the work, but a day this slow takes back what they save: this landing
ends inside CI's bound only if CI's machine is no slower than this one was. The next cuts,
measured and not yet in the tree:

- the divider deck's largest step at 25 steps a cycle of the input in place of 50 gave half the
  time points with duty within 0.002 points, delay within 0.3 % and power within 0.1 % at tt and
  4 GHz (hand run on a copy at nice 19, 2026-12-27 10:01; at 12.5 steps a cycle the delay moved
  1.3 %), but not kept: at the three corners (10:31) it moved the slow corner's miscounts where
  the divider's race is marginal (ratio error 1 / 1 at 3.6 GHz and 0 / 4 at 4.5 GHz, N = 32 / 31,
  against 2 / 2 and 0 / 1 at 50 steps), so the step there is part of the accuracy, not a cut;
- the ten-cycle runs' largest step at 10 ps in place of 5 ps (loop bench at tt on a copy,
  2026-12-27 10:31 to 10:54) halved their time points (10.8k against 20.5k a run) with every row
  met (count 0, correction 1, drift -0.010 / +0.096 ps a cycle, tencycle_model 7.8 / 1.8 %, power
  6.959 mW), but not kept: trapezoidal integration at 40 points a cycle runs the transistor tank
  0.35 % slow (8034 against 8006 ps at fine 122, N = 32), which moved the aimed preset by 16 codes;
  the step there sets the oscillator's frequency, so it is part of the accuracy, not a cut;
- the two-half proportional path brings the stiffer vcm, which halves the leads of the model
  bench's block decks and of the spur bench (doc/notes/propath-remnant.md).

## The fresh-clone run of 84f10f0 on an idle machine

`.ci/run` on a fresh clone of 84f10f0 (2026-12-28 01:30 to 02:51, empty HOME, CI=true, no other
runs on the machine) took 4819 s after the installs: spec check 4430 s, faults 385 s, 284 unit
tests in 669 s beside sign-off; SIGNOFF PASS. That landing adds the row divider_temperature (ten
divider decks at slow) and the registered-mc tspc23 (17 MOS more in every tank-level deck). CPU-minutes
of the command benches, from each run's own count:

| bench | tt / slow / fast |
|---|---|
| loop | 62.6 / 60.3 / 69.8 |
| model | 24.9 / 23.3 / 24.5 |
| spe | 9.7 / 7.2 / 12.3; ten samples at tt 95.0 |
| tank | 6.0 / 6.8 / 10.6 |
| spur | 2.8 / 2.5 / 3.2; ten samples at tt 25.9, at slow 22.9 |
| logic | 0.13 |
| all command benches | 470.5 |

Against the slow day's run of 9aa0459 (667.9 CPU-minutes, 6733 s) the loop, model and spe benches
took 0.63 to 0.77 of their CPU, and the tank bench, whose decks carry the larger tspc23, 0.86 to
1.10. The run is still 20 minutes over the 60-minute bound and 170 CPU-minutes over the budget;
ci_time stays listed.

## The run of 2fd2623 (the oscillator's tail on two shares)
Fresh-clone `.ci/run`, 2026-12-28 08:34 to 09:56, empty HOME, CI=true, no other runs: 4890 s after
the installs (spec check 4446 s, faults 442 s, 286 unit tests in 588 s), SIGNOFF PASS. CPU-minutes
at tt / slow / fast: loop 66.2 / 64.6 / 71.9, model 23.6 / 24.0 / 24.3, spe 7.8 / 6.7 / 13.7 and
its ten samples at tt 97.7, tank 6.4 / 7.3 / 11.2, spur 2.4 / 2.2 / 2.9 and its samples 26.8 (tt)
and 25.0 (slow), logic 0.16; 484.9 in all, against 470.5 in the run of 84f10f0.
