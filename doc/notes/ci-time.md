# CI time: the loop bench under a loaded machine

`.ci/run` on a fresh clone of ddfacf5 (2026-12-22, started 05:49) ran sign-off with its default
eight runs at once. The rows' order put the tank, spe and model benches first, so the three loop
benches started about 30 minutes in. Each holds about 2.3 CPU-hours (two 250-cycle settling runs,
and for each ratio a start run, an aim run and the closed and open ten-cycle runs on transistors),
and it ran three simulations at once, so the ten-cycle runs of one ratio waited for the other's.
At slow the settling run passed its own 40-minute time-out, and the loop benches at tt and fast
ran into sign-off's 90-minute time-out.

Cause: time-outs sized for a bench that runs alone, and a schedule that starts the longest bench
last.

Fix, committed after that run and not yet checked by a whole run: sign-off starts twelve runs at
once (Makefile), so the loop benches start beside the others; the loop bench runs six
simulations at once, both ten-cycle chains and both settling runs together; the time-outs of the
settling, aim and ten-cycle decks are 150 minutes, other decks 60, model runs 30, and sign-off's
bench time-outs are 120 (tank), 90 (spe, model) and 150 minutes (loop). The spe bench reads its
balance over the last 40 of 110 cycles instead of 100 of 150, and the pump-mirror fault, which
reruns the model bench at every corner, is run by hand. The whole CI still needs about 12 CPU-hours,
so it stays over the 80-minute aim until the loop bench is cheaper (a shorter open run or a
settling run that ends once the lock flag is set).

## The run of a085826 (2026-12-22, started 15:50)

`.ci/run` on a fresh clone of a085826: unit tests took about 3 minutes, and sign-off started at
15:55 with twelve runs at once. Sign-off starts runs in the order of the rows: the tank bench at its
three corners and the spe bench at its three corners and ten mismatch samples filled the twelve
places first, and the model and loop benches started only at 16:07 and 16:08, twelve minutes in,
when spe runs ended. The loop bench is the longest chain (fits, then the ten-cycle chain of start,
two aim runs and the closed and open runs, about 25 minutes alone), so starting it last puts its
chain at the end of the run. That run stopped at tt on the operating point of the tank-level decks
(doc/notes/divider-range.md, attempt 3), so it gives no whole time.

What the loop bench costs since this stop: two 340-cycle settling runs (about 15 minutes each
alone), and for each ratio a start run (13 ns), two aim runs (36 ns each) and the closed and open
runs (about 105 ns each) of the whole deck, about 90 CPU-minutes a corner. With the tank, spe,
model, divider and bbflop benches the sign-off run needs about 8 to 9 CPU-hours, more than 60
minutes of this machine's eight cores before any loss to the order of the runs, so the 80-minute
aim is not met with margin. Not tried yet: starting every run at once (a higher -j) so that the
loop bench's chain starts first; a settling run that stops once the lock flag is set; one shared
start run for both ratios.

## The bench costs alone, and the changes of this stop (2026-12-22, evening)

Measured alone on this machine (`time signoff sim signoff/wakto.toml BENCH --corner C`, schematic):
the loop bench at slow took 27 minutes and 124 CPU-minutes (2026-12-22 20:57 to 21:25, commit
6413009); the model bench took 9 to 9.5 minutes and 23 to 26 CPU-minutes at tt, slow and fast
(20:48 to 20:59), and the same on the copy with the halved pump mirror (21:01 to 21:10). With the
spe bench's thirteen runs, the tank bench and the short decks, the whole sign-off needs about 12
CPU-hours, and the pump-mirror fault, a [[fault]] again, adds the model bench at every corner (about
75 CPU-minutes) after the spec check. Eight cores need about 90 minutes for that, so the 80-minute
aim cannot be met by the order of the runs alone: it needs a cheaper loop bench (its ten-cycle
runs on the whole transistor deck are about 60 % of it).

Changes of this stop, none of which moves a figure:
- The oscillator fit's band search measures bands 0 and 31 once for both ratios, guesses the band
  from their square law and runs it with its neighbours side by side, and runs fc and the two
  varactor levels side by side: the fits at slow took 72 s in place of about 9 minutes, with the
  same bands and codes as the binary search (20 and 10, 126.929 and 121.279; the binary search of
  a085826 gave 126.927 with that commit's tspc23 in the tank deck).
- Tried and not kept: sign-off starting 22 runs at once, so that the three loop benches start at
  once beside the tank, spe and model runs. `.ci/run` on a fresh clone of 5955ce8 (22 at once, the
  pump-mirror fault as a [[fault]], empty HOME, started 21:27) passed, SIGNOFF OPEN with all three
  faults caught, but took 7488 s (125 minutes): the spec check 6699 s, the faults 581 s. With about
  37 simulations on eight cores every run stretched: the settling runs took about 70 minutes each
  (15 alone), the loop benches 6337 / 5901 / 6697 s at tt / slow / fast, and the tank bench was
  still running 70 minutes in. Main went back to twelve at once (the run of f09d397: 98 minutes in
  all) and the pump-mirror fault back to signoff/pending.

## Cheaper decks and the order of the runs (2026-12-23)

The run of e369312 (twelve at once, the pump-mirror fault in pending) passed CI in 6911 s, 115
minutes. A profile of a settling deck (`perf` on 20 cycles) puts about three quarters of the time
in the PSP model's evaluation, so the run time follows the number of transistors and time points;
neither a longer maximum step (200 ps in place of 50 ps: 10 % fewer points, the same time) nor
`.save` of the written vectors moved it. Measured alone on this machine with the tree of e369312
(schematic): the model bench at tt took 8 minutes and 23 CPU-minutes, the spe bench at tt with its
ten samples 25 minutes and 96 CPU-minutes, and the loop bench at tt 39 minutes and 141 CPU-minutes
(beside those two); in the loop bench a whole-deck nanosecond costs about 9.5 CPU-seconds
(operating point about 20 s), and the ten-cycle chain (start, two aims, open and closed runs,
295 ns a ratio) about 90 CPU-minutes a corner.

Changes, with what they move:
- The settling deck (loop and spe benches) drove every controller output through a kit buffer,
  twenty sg13g2_buf_1, though only pp_en drives a block there; the code bits feed the
  phase-domain oscillator's sum. The buffers now stand only where an output drives a block (pp_en
  in the settling deck; pp_en, the code bits and the dither in the whole deck). A 20-cycle
  settling deck took 57 s in place of 72 s; its errors moved by 0.4 to 1.9 ps at the start, where
  the unbuffered bits sit at half the supply before the controller's first event, which the
  settling run's own aim of theta takes up.
- The ten-cycle aim runs read the tank's mean period over 12 to 24 ns (times N) in place of the
  feedback period over 12 to 36 ns, and place the first judged feedback edge by whole periods
  from a settled one; the second aim runs only when the first preset lies 1.5 codes or more from
  the aimed code; the open and closed runs end 1 ns after the eleventh feedback edge is due.
- The tank bench runs four decks at once; the tank, spe and model benches run at nice 10, and
  sign-off starts every bench at once (-j 22), so that the loop benches, which hold the longest
  chains, take the cores first; the unit tests and RTL testbench run beside sign-off.
- The pump-mirror fault is a [[fault]] again.

The loop bench on this tree (ea87f3d, schematic, 2026-12-23 02:42 to 03:13, tt and slow side by
side with the tank bench at slow_cold beside them): tt 1831 s and 107 CPU-minutes, slow 1509 s and
90 CPU-minutes, against 141 and 124 before. Figures at tt / slow, N = 32 / 31: residual 4.30 / 3.90
and 3.98 / 3.45 ps, lock_flag 1 everywhere, count 0 and correction 1 everywhere, power 6.94 / 6.90
and 5.62 / 5.59 mW, open drift -0.12 / +0.28 and +0.26 / +0.80 ps a cycle, model_error_pct
6.9 / 7.5 and 7.1 / 7.2 %, tencycle_model_pct 7.6 / 6.0 and 6.5 / 4.3 %. At tt N = 31 the first
preset lay 1.36 codes from the aimed code, so its second aim run was left out; at slow both
ratios needed it (11 and 12 codes). The open drift at slow, N = 31, rose from +0.65 to +0.80 ps a
cycle: in the open run the integral path still pulls at x64 on the planted error, which the
period in 4 ns windows shows rising from 8000.0 ps to about 8001.9 ps and back.

## The CI run of ab88c7b (2026-12-23, started 03:15)

`.ci/run` on a fresh clone of ab88c7b (empty HOME, CI=true, no stdin, nothing else running): rc 0,
SIGNOFF OPEN, every row met but those in signoff/pending, all three faults caught (the halved pump
mirror fails bandwidth at every corner, 1.01 to 1.35 MHz), 5581 s (93 minutes) after the installs:
the unit tests (145 passed, 317 s beside sign-off), the spec check 5054 s, the faults 525 s. The
loop figures are those of the hand runs above at tt and slow. Against the run of 5955ce8 the
settling runs' residual rose at tt from 3.15 / 2.79 to 4.30 / 3.90 ps and at slow from 3.58 / 3.34
to 3.98 / 3.45 ps, with the unbuffered code bits the only change to that deck; why the largest
error of the last 100 cycles moved was not examined. At fast, N = 32 / 31: residual
2.39 / 2.58 ps, lock_flag 1, count 0, correction 1, power 8.17 / 8.10 mW, open drift +0.32 / +0.58
ps a cycle, model_error_pct 17.4 / 18.4 %, tencycle_model_pct 24.8 / 14.0 %.

Bench wall times in that run, every bench started at once on eight cores (tt / slow / fast):

| bench | tt | slow | fast |
|---|---|---|---|
| loop (nice 0) | 3539 s | 2934 s | 3864 s |
| tank (nice 10) | 4502 s | 4686 s | 4842 s |
| spe (nice 10; ten samples at tt 4953 to 4986 s) | 4954 s | 4878 s | 5032 s |
| model (nice 10) | 5032 s | 5047 s | 5054 s |
| divider (four frequencies each) | 111 s | 103 s | 120 s |
| bbflop | 144 s | 141 s | 135 s |
| phases | 46 s | 54 s | 51 s |
| bias | 1 s | 1 s | 1 s |
| logic (no corner) | 21 s | | |

The niced benches start with the loop benches and finish at the end of the spec check, as they
take only the cores that the loop benches leave. CI went from 115 minutes (e369312, without the
pump-mirror fault) to 93 (with it), still over the 80-minute aim: the spec check holds about ten
CPU-hours of simulation (an estimate from the benches' costs measured alone), so eight cores need
some 75 minutes for it before the faults' 9 minutes.

Three attempts at the aim are recorded above: 22 runs at once (125 minutes), twelve at once with
the loop benches' ten-cycle chain shortened (98 and 115 minutes), and this stop's cheaper decks
with the loop benches first (93 minutes). What is left is the work itself. Every deck spends about
three quarters of its time in the PSP model, so the time follows transistors times time points;
the whole deck's fine bank alone is 510 of its roughly 900 transistors, and the specification's
unit-cell bank and 50 steps a cycle fix both. Not tried yet: 8-cycle lock windows in the settling
run (about 40 of its 340 cycles), a shorter lead into the propath block decks of the model bench
(16 zero-error cycles, of which the vcm node needs about 5), and a start run of the ten-cycle chain
on the vco level alone (13 ns of the whole deck a ratio).

## The CI run of fdcd3d2 (2026-12-23, started 09:32)

Changes since ab88c7b: child runs limited by their own CPU time (benches/wakto/cpu.py) in place of
wall-clock time-outs, after a model-bench deck at nice 10 passed its 60-minute wall limit in the
CI of 11d4bc9 (it takes about 2.3 CPU-minutes); the whole transistor deck at ngspice's analog
truncation tolerance (doc/notes/xspice-trtol.md; the settling deck keeps the tighter one); the
tank, spe and model benches' sign-off limits at 120 minutes. `.ci/run` on a fresh clone (empty
HOME, CI=true, nothing else running): rc 0, SIGNOFF OPEN, three faults caught, 4769 s after the
installs (79.5 minutes in all with them): spec check 4276 s, faults 491 s, unit tests 147 passed
in 340 s beside sign-off. Settling figures equal those of ab88c7b; ten-cycle figures those of
the hand runs in doc/notes/xspice-trtol.md.

Bench wall times, every bench started at once (tt / slow / fast): loop 2787 / 2689 / 2915 s;
tank 3710 / 3913 / 4076 s; spe 4198 / 4129 / 4262 s (ten samples at tt 4180 to 4225 s); model
4259 / 4271 / 4276 s; divider 85 to 96 s a frequency; bbflop 127 / 129 / 122 s; phases
39 / 40 / 38 s; bias 1 s; logic 8 s. Alone: model bench at tt 20 CPU-minutes, 409 s; loop bench
at tt with both decks at xtrtol 7, 67 CPU-minutes.

The aim is met with no margin (the CI machine ran the previous tree about 3 % slower), so
ci_time stays listed. Not tried yet: a shorter zero-error lead in the propath block decks, the
ten-cycle start run on the vco level, a settling deck with a smaller maximum step at xtrtol 7.

## The landing of f8a99c6, and where the CPU time goes (2026-12-23, afternoon)

The CI run of the landing of f8a99c6 (the tree of fdcd3d2 with documentation changes) passed in
4574 s (76 minutes), by the report of that landing's CI; its log is not kept here.

CPU time of each heavy bench at tt on f8a99c6, `/usr/bin/time signoff sim signoff/wakto.toml
BENCH --corner tt`, the four benches side by side on eight cores (15:09 to 15:45, schematic; the
tank bench ran all 75 decks and then stopped at its plot, as matplotlib was not yet installed on
this machine):

| bench at tt | wall | CPU |
|---|---|---|
| loop | 1266 s | 5719 s (95 minutes) |
| spe, with its ten samples | 1592 s | 5015 s (84 minutes) |
| model | 416 s | 1207 s (20 minutes) |
| tank | 250 s | 975 s (16 minutes) |

Single decks of those runs, rerun alone with `ngspice -b` (15:51, one thread each): the spe
settling deck (110 cycles, 36335 time points) 368 CPU-s; the loop bench's settling deck cut to
110 cycles 369 s, so a 340-cycle settling run costs about 19 CPU-minutes; the closed ten-cycle
deck at N = 32 (101.65 ns, 20531 time points, every step at the 5 ps maximum) 658 s; one tank
gain deck 14 s. The loop bench's ten-cycle chain (start 13 ns, aim 24 ns, second aim 24 ns, open
and closed runs 101.65 ns each, at tt both ratios took the second aim) is thus about 28
CPU-minutes a ratio, and with the two settling runs (38) about 95 % of the loop bench. Over
the three corners: loop about 285, spe about 100, model 60 (and 60 again under the pump-mirror
fault), tank about 50 CPU-minutes, some 570 CPU-minutes in all, or 71 minutes of eight cores,
which the wall times of the CI runs match.

Attempt 5, not kept: the spe bench's settling deck at xtrtol 7 (the loop bench's at 1). `signoff
sim signoff/wakto.toml spe --corner tt` (16:18 to 16:32, schematic, beside a run at slow and fast)
took 2716 CPU-s (45 minutes) in place of 84, but its figures moved by more than the tolerance
argument allows: nominal 2.27 ps (2.87 at xtrtol 1), the ten samples -5.99 to +8.40 ps (-1.38 to
+8.52), their largest spread over the read window 3.44 ps (1.05). The single spe deck at tt, rerun
with one change each (16:00, `ngspice -b`), gave these per-cycle differences from xtrtol 1 over its
first 30 cycles and these 40-cycle balances (2.87 ps at xtrtol 1):

| deck | largest per-cycle difference | balance | CPU |
|---|---|---|---|
| xtrtol 1, reltol 3e-4 | 1.1 ps | 3.61 ps | 502 s |
| xtrtol 3 | 3.7 ps | 4.14 ps | 234 s |
| xtrtol 7 | 5.2 ps | 2.92 ps | 181 s |
| xtrtol 1 (as run) | | 2.87 ps | 368 s |

So xtrtol 1 lies within about 1 ps a cycle of a run at a third of the relative tolerance, and 7
does not; the balance of one run is itself a trajectory of a bang-bang loop, and moves by about
1 ps between tolerances that are close. The settling deck stays at xtrtol 1 in both benches.
The same try ran the spe bench's ten mismatch samples at slow as well (outside the specification's
mismatch row, which is judged at tt), at xtrtol 7: +0.83 to +34.75 ps, five of ten beyond 20 ps;
not rerun at xtrtol 1. It is recorded in doc/crossings.md.

CI took 76 and 79.5 minutes in the two whole runs before this try, and more on a slower day
(below), far from the specification's 30-minute aim, with five attempts recorded here; ci_time
stays listed. What is left is the work
of the decks themselves (transistors times time points): the whole deck's maximum step is the
50 steps a cycle that the tool notes give for frequency, and the settling deck's step is set by
its tolerance, as above.

## The CI run of 8eaa7aa (2026-12-23, started 16:43)

`.ci/run` on a fresh clone of 8eaa7aa, whose product files equal those of fdcd3d2 and f8a99c6
(empty HOME, CI=true, no stdin, nothing else running): rc 0, SIGNOFF OPEN, every row met but
those in signoff/pending, three faults caught, but 6150 s after the installs (102.5 minutes in
all): spec check 5300 s (4276 s in the run of fdcd3d2), faults 849 s (491 s), unit tests 147
passed in 363 s beside sign-off. Bench end times from the start of the spec check (tt / slow /
fast): loop 3186 / 3081 / 3312 s (2787 / 2689 / 2915 s in the run of fdcd3d2), tank
4434 / 4726 / 4977 s, spe 5189 / 5035 / 5300 s, model about 5272 to 5300 s.

The same decks run alone with `ngspice -b` after that run (18:27, three side by side; four at
15:51): one tank gain deck 22.5 CPU-s (14.4 at 15:51), the spe settling deck 498 CPU-s (368),
the loop settling deck cut to 110 cycles 519 CPU-s (369).
The machine ran the same binary on the same deck 35 to 57 % slower than about three hours before, and
the whole run by about a quarter. A CI time measured on this machine therefore varies by a
quarter or more from run to run with no change to the project, and 76 to 79.5 minutes on the
faster days is no margin: the 80-minute ceiling is missed on a slow day. ci_time stays listed
as unmet with this run's figure.

## The budget cut by exact means (2026-12-23 and 24)

### Unit-cell groups as kit devices at m=
Each fine bit is now the unit cell with `units = 2^k`, which the unit passes to its two kit MOS
devices as their m; each coarse bit is one `coarse_switch` of 2^k units (switch, gate drive,
plate bias and wire estimates at m = 2^k) and 2^k cmim pairs, each its own instance, since
cap_cmim declares no m. The unit stays the unit: the same W, L and wiring.

| run (tt, schematic) | before (ec22cc9) | after (9251ce1) |
|---|---|---|
| tank bench, `signoff sim signoff/wakto.toml tank --corner tt`, 2026-12-23 22:48 | 1174 CPU-s (beside the other run) | 238 CPU-s |
| tank figures | fmin 3.6611, fmax 4.2148 GHz, overlap 0.9537, Kvp 104.49 MHz/V, Kf 0.8495 MHz, coarse step ratios 2.0063 / 2.016 / 2.0297 / 2.0604, fine step ratios 1.9928 / 1.9921 / 1.9937 / 1.9715 / 2.0016 / 2.0141 / 2.0345, duty 50.633 % | every figure the same to the digits printed |
| loop bench | 5719 CPU-s (f8a99c6, four benches side by side) | 4267 CPU-s (22:50 to 23:14, beside the spe bench's eleven runs) |

The loop bench's figures at tt, N = 32 / 31, before (CI run of fdcd3d2) and after (the run above):
residual 4.30 / 3.90 and 3.30 / 3.90 ps; power 6.94 / 6.90 and 6.94 / 6.90 mW; open drift
+0.05 / +0.23 and +0.05 / +0.23 ps a cycle; model_error_pct 6.9 / 7.5 and 6.97 / 7.47 %;
ten-cycle correction 43.5 / -57.2 and 44.2 / -57.2 ps against the model's 48.9 / -54.2 and
48.9 / -54.2 ps; tencycle_model_pct 12.4 / 5.2 and 10.6 / 5.2 %. Only the residual at N = 32 moved,
by 1 ps: it is the largest error of a bang-bang trajectory over 100 cycles, and the settling deck,
which holds no bank, took its oscillator from tank fits that agree to the fourth digit. Why that
trajectory moved was not examined further.

### The spe bench at the loop's balance
The spe bench now ends by count once the integral path's mean code holds (doc/notes/spe-balance.md),
and a project row adds ten mismatch samples at slow, so the bench runs 23 times in place of 13.

### A whole run on b051f07
`.ci/run` on a fresh clone of b051f07 (2026-12-24, started 00:04, empty HOME, CI=true, nothing else
on the machine but the hand runs of the spe_convergence bench at slow for its first 15 minutes).
CPU-minutes of each command bench's child runs as the bench printed them:

| bench | tt | slow | fast |
|---|---|---|---|
| loop | 76.5 | 72.5 | 82.8 |
| spe | 7.7 | 6.2 | 6.4 |
| spe, mismatch samples that ended | 89.4 (9 of 10) | 72.5 (9 of 10) | |
| model | 23.5 | 23.1 | 23.5 |
| tank | 4.7 | 5.6 | 6.9 |
| logic | 0.2 | | |

The command benches alone held about 500 CPU-minutes; with the deck benches (divider at five
settings a corner, phases, bbflop, bias) and the pump-mirror fault's model benches about 590. The run
did not pass: one mismatch sample at tt and one at slow had not settled in 300 cycles (a start more
than two codes from the sample's rest), and a unit test expected the old message of the parameter
generator. The spec check took about 90 minutes; the run was stopped in its fault check after 97.
The spe bench's pull at KI 6 (46c3a0c) mends the samples; its runs take 90 to 139 cycles at tt.

Against 570 CPU-minutes before, the groups cut the loop, tank and model benches by about 100 and the
slow samples and the balance runs added about 80: the 360 CPU-minute aim and the 60-minute bound
are not met. The rest of the cost is settling-deck cycles (2 x 340 a corner in the loop bench, whose
length the product's acquisition and the residual row fix, and about 100 a spe run, each near
3 CPU-s at xtrtol 1) and the proportional path's block decks of the model bench at a 10 ps step,
run again under the pump-mirror fault.

### The run of 46c3a0c
`.ci/run` on a fresh clone of 46c3a0c (2026-12-24, started 01:49, empty HOME, CI=true, nothing else
on the machine): rc 0, SIGNOFF OPEN, every row met but those in signoff/pending, the three faults
caught, 165 unit tests passed, 5104 s after the installs (85 minutes): spec check 4418 s, faults
683 s. CPU-minutes of each command bench's child runs (tt / slow / fast): loop 74.5 / 70.3 / 80.5;
spe 7.1 / 7.6 / 11.5, its ten mismatch samples 87.5 at tt and 85.1 at slow; model 22.0 / 21.7 / 22.0;
tank 4.8 / 5.4 / 6.8; logic 0.1; 507 in all, before the deck benches (not timed alone) and the
pump-mirror fault's model benches (about 66). This is the seventh attempt at the CI bound; it is
missed, and ci_time stays listed.

## Where the CPU time lies, and the packing of the runs (2026-12-24, morning)

Each ngspice and Icarus run of three benches at tt, timed by `/usr/bin/time` around every child
run (a copy of the tree of 6b7227e with that wrapper, `signoff sim signoff/wakto.toml BENCH
--corner tt --samples 0`, the three benches side by side from 04:52, schematic):

| bench at tt | CPU-minutes | its largest runs (CPU-s) |
|---|---|---|
| loop | 74.5 | settling runs 1168 and 1155 (340 cycles each, 3.4 CPU-s a cycle); ten-cycle closed and open runs 323, 310, 307, 302; aim runs 94, 88, 76, 71; start runs 59, 59; proportional-path decks 185 and 131 |
| model | 20.7 | proportional-path decks 200, 189, 144 (small, at -40, 27, 125 C) and 139, 113, 97 (large); four Icarus compiles about 28 each; 256 model runs and 27 oscillator decks the rest |
| spe | 6.6 | settling run 302 (90 cycles); zero-error deck 32; aim runs 22 and 20; oscillator gains 20 |

The settling deck holds about 345 PSP transistors (detector 74, flop 58, proportional path 178,
bias 17, the rest buffers) and takes about 330 time points a cycle: 160 at its 50 ps maximum step
between edges and the rest around the reference, detector and phase edges, with a quarter of all
steps rejected at its truncation tolerance. A proportional-path deck of the model bench took the
same CPU time (166 s) with a 15 ps as with its 10 ps maximum step: the tank's 4 GHz swing on the
varactor, not the maximum step, sets its time points. The settling runs (loop and spe benches)
hold about half of sign-off's CPU time, and their length follows from the product's acquisition,
the lock windows and the residual row's last 100 cycles (loop) and from the balance monitor's two
agreeing limit cycles after the pull (spe); neither was cut.

Changes of this stop, none of which moves a figure:
- Sign-off starts every run at once (`-j 40`, in place of 22). In the run of 46c3a0c the ten slow
  mismatch samples started 40 to 60 minutes in, as places freed, and the last ended 14 minutes
  after everything else, on a half-idle machine.
- The model bench runs its block decks six at a time (three before), so its six
  proportional-path decks start together and its wall time, which set the fault check's length,
  shrinks.
- The pump-mirror fault is judged on a new row, bandwidth_typical: the same limits as bandwidth,
  at tt alone, as the specification's lock_typical and count_typical rows do. The fault check then
  runs the model bench once (about 21 CPU-minutes) instead of at three corners (about 66).

### The run of 67f1f53
`.ci/run` on a fresh clone of 67f1f53 (2026-12-24, started 07:16, empty HOME, CI=true; the machine
otherwise idle but for one helper's transfer and phases decks, reniced to 19 for the whole run):
rc 0, SIGNOFF OPEN, every row met but those in signoff/pending, the three faults caught (the
halved pump mirror by bandwidth_typical, 1.01 to 1.29 MHz at tt), 165 unit tests passed (869 s
beside sign-off), 4561 s after the installs (76 minutes, against 85): spec check 4299 s (4418),
faults 260 s (683). Every figure equals the run of 46c3a0c to the digits printed. CPU-minutes of
each command bench's child runs (tt / slow / fast): loop 78.4 / 75.0 / 83.1; spe 6.8 / 7.2 / 10.3,
its ten mismatch samples 81.6 at tt and 78.3 at slow; model 21.2 / 20.9 / 21.5; tank
4.9 / 5.5 / 6.5; logic 0.2; about 500 in all, with the deck benches and the fault's model bench
about 550. With every run started at once the loop benches, at nice 0, ended 50 to 54 minutes in
the tank benches 37 to 43 minutes in, and the model and spe benches in the last 11 minutes of the
spec check, so the eight cores were busy to its end. This is the eighth attempt at the 60-minute bound; it is missed, and ci_time
stays listed: what is left is CPU time, not the order of the runs.

## The cuts of 0868fd8 (2026-12-24, midday)
CPU time of the deck benches alone at tt (`/usr/bin/time signoff sim signoff/wakto.toml BENCH
--corner tt`, 09:48 to 09:58, schematic, beside one spe run): divider 794 s (five runs of 60 ns at a
4 ps step), bbflop 188 s, phases 64 s, logic 17 s, bias 3 s; transfer 214 s, pfd 72 s and
bbflop_acq 39 s, which no row reads and sign-off does not run. The unit tests took 270 s alone,
216 s of them the integral path's co-simulation. On a 25-cycle settling deck (10:00), KLU, the
sparse solver and device bypass took 139, 137 and 133 CPU-s against 125 s: 88 % of the time is the
devices' load, and 40408 Newton iterations over 10960 time points, a quarter of them rejected.

Changes:
- The project row static_phase_error_slow_mismatch (ten spe runs at slow, about 78 CPU-minutes)
  is a sweep outside CI (`make sweeps`, benches/sweeps.toml, doc/sweeps.md).
- feedback_duty reads the 4 GHz divider run, so the divider runs four times a corner, and the
  divider deck steps at most a fiftieth of its input period: 559 CPU-s at tt (10:38) against 794,
  every figure the same but fb_delay_ns (0.5232 to 0.5234 ns at 4 GHz).
- The proportional path's small-error deck leads with eight zero-error cycles in place of
  sixteen: 23 cycles in place of 31. The model bench at tt (10:35) gave bandwidth_typical 1.8976 to
  2.1005 MHz against 1.8978 to 2.0927 MHz in the CI run of 67f1f53.

The fresh-clone `.ci/run` of 0868fd8 (2026-12-24, started 14:34, empty HOME, CI=true, nothing
else running) took 4286 s (71 minutes) with the installs: spec check 4001 s (4299 s in the run of
67f1f53), faults 280 s, unit tests 165 passed in 746 s beside sign-off. It FAILED: bandwidth
3.200 MHz and peaking 1.725 dB at fast, from the shorter lead into the small-error deck
(doc/notes/model-bench-lead.md), which is reverted in a280345. This ninth attempt misses the
60-minute bound; ci_time stays listed.

## The settling deck's maximum step (2026-12-24, night)

The settling deck of the spe bench at tt (`signoff sim signoff/wakto.toml spe --corner tt --samples
0`, 23:15, schematic; its `settle.sp` cut to 40 cycles, 322 ns, and run alone with `ngspice -b`, three
at once, 23:22) took 143, 130 and 141 CPU-s at a maximum step of 50, 100 and 200 ps, with 331, 315
and 299 time points a cycle. The points at the maximum step are about half of the cycle's but a
small share of its Newton iterations: the edges of the reference, the detector, the flop, the
phases and the controller's bridges hold the time. The 50 ps step stays; this is the tenth try at
the CI bound, recorded without a whole CI run since it moved nothing.

## The jitter decks (2026-12-25)

The jitter estimate adds three decks to the model bench at tt alone: one transient of 32 charge
kicks on the vco level (about 205 cycles at 1.25 ps), 32 `.noise` analyses of the held tank in one
ngspice process, and the pump's `.noise`. Run alone in a process of their own (00:00 and 00:03,
beside runs of other trees), they took 2.46 and 2.80 CPU-minutes, of which the kick transient is
about 2.4. They run in a thread beside the model's Icarus runs, so the bench's wall time grows little;
the model bench at tt used 25.8 CPU-minutes in its run of 5b6f14d against 23 to 26 before. The
pump-mirror fault's rerun of the model bench at tt runs them again.

## The CI run of 3f24e75 (2026-12-25, started 01:50)

`.ci/run` on a fresh clone of 3f24e75 (the spur bench, the jitter decks in the model bench at tt,
the controller's flow bench, and the constraints at a 40 % reference duty added since 0868fd8; empty
HOME, CI=true) took 5872 s (98 minutes): unit tests 231 passed in 977 s beside sign-off, spec check
5553 s, faults 314 s with the three faults caught. The machine was not idle: another tree's
proportional-path runs (phases, transfer, model and spe benches, two to six ngspice processes)
ran beside it at nice 19 for its first 80 minutes, so the time is an upper bound. It FAILED:
- ref_spur and ref_spur_mismatch: the spur bench's thirteen runs (about 2.2 CPU-minutes each) had
  not ended after 60 minutes of wall time at nice 10, started with forty other runs; no spur deck
  had finished. The bench now has the 120-minute wall limit of the other niced command benches.
- the flow rows: the flow's own make inherited the job server and flags of `make -j3 test` and
  ran ORFS's steps in parallel ('No rule to make target 2_1_floorplan.sdc'); flow/run.sh now
  unsets them. A hand run of the flow with MAKEFLAGS="-j3 -s" set, as the CI's make sets it,
  reproduced the failure before the change.
Every other row was met but those in signoff/pending (divider_range at slow, as listed). This is
the eleventh run against the CI bound, and the first with the spur, jitter and flow benches in it;
the fixes since have not had a whole CI run.

On the same clone brought to 5eea798 (the two fixes), the failed rows were run again with the CI's
make flags in the environment (`MAKEFLAGS="-j3 -s" signoff sim signoff/wakto.toml spur flow
--samples 10`, 2026-12-25 03:29 to 03:48, schematic; the flow run once more alone after an earlier
flow run of the same folder clashed with it): ref_spur -61.09 dBc at fast (3 values from -70.81),
ref_spur_mismatch -66.66 dBc at worst over ten tt samples, the flow's setup slack 0.7677 ns, hold
0.0611 ns, drc_errors 0, derate 5 %: every row met. The whole `.ci/run` has not run on the fixes.

## The CI runs of 517148d and 82bcea6 (2026-12-25)

The CI run of 517148d (the fixes above) failed after 4123 s in the spec check. A fresh-clone
`.ci/run` of the same commit on this machine (04:59) showed why: the flow bench was stopped at its
40-minute wall limit while its steps, at nice 10 behind the loop benches, had reached clock-tree
synthesis (doc/notes/flow-wall-limit.md). That run was stopped after 65 minutes, with the loop
benches of another tree started beside it at nice 0. The flow bench now has the 120-minute limit of
the other niced benches (867393e).

`.ci/run` on a fresh clone of 82bcea6 (06:36, empty HOME, CI=true; beside it about 30 CPU-minutes
of single decks of other trees and Icarus runs, and for its last ten minutes a loop bench at
nice 19): rc 0, SIGNOFF OPEN, every row met but divider_range (listed), the three faults caught,
241 unit tests passed, 4730 s after the installs (79 minutes): spec check 4441 s, faults 288 s.
CPU-minutes of each command bench's child runs as the benches printed them (tt / slow / fast):

| bench | tt | slow | fast |
|---|---|---|---|
| loop | 74.9 | 70.6 | 79.0 |
| spe | 6.4 | 7.0 | 9.8 |
| spe, ten mismatch samples at tt | 77.7 | | |
| model (jitter decks at tt) | 22.4 | 20.3 | 20.8 |
| tank | 4.2 | 4.9 | 6.1 |
| spur | 2.3 | 2.1 | 2.6 |
| spur, ten mismatch samples at tt | 23.2 | | |
| flow (no corner; user and system of all its processes) | 13.7 | | |

With every run started at once, the loop benches ended 58 to 61 minutes in, the spur runs 57 to 59,
the model benches 66 to 68, and the spe runs and the flow (4356 s of wall time for 819 CPU-s at
nice 10) in the last three minutes of the spec check. The command benches hold about 510
CPU-minutes, with the deck benches and the pump-mirror fault's model bench about 560: the eight
cores are busy to the end, so the time follows the CPU-minutes, not the order of the runs. This is
the twelfth run against the 60-minute bound; it is missed, and ci_time stays listed.
