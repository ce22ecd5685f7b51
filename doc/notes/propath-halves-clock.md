# Proportional path: the two halves' clock generator made lighter

## Cause
The first cell with two sampling halves (commits c9c7161 and 6dc93e7) held 344 MOS against the
single capacitor's 178: two kit flip-flops (sg13g2_dfrbp_1, 34 MOS each) for the frame and the
toggle, six three-input ANDs (8 MOS each) for the phases and nine complementary drivers of 12 MOS.
Every deck that holds the cell paid for it, and its spec check took 6473 s on the idle machine
(doc/notes/propath-halves.md, doc/notes/ci-time.md). The aim was a clock generator cheap enough
for the cell to land.

## What was built (commit 07861b0, in main's history)
The cell kept its frame, toggle, windows and order of events, and held 279 MOS (counted by
expanding every kit cell of its cells/propath.spice):
- each phase is one double-strength kit NAND of a selection and a window (4 MOS in place of 8),
  which enters its driver with the driver's two outputs swapped;
- one bottom-plate phase serves both halves: the half in reset has its plates shorted and touches
  neither pout nor vh, so its bottom plate may float with the other's for the 0.5 to 0.9 ns of
  the opening (one driver and two gates fewer);
- the drivers of the pump, reset, bottom-plate and dump switches lose the cross-coupled pair (8 MOS
  in place of 12); the transfer drivers keep it, since their edges reach vh;
- the pump window x closes at refd2 and opens again when rx, a short gap copy of refd, falls; the
  first cell opened it at W (below).

## What it measured (schematic, hand runs of 2026-12-26)
- phases (`signoff sim signoff/wakto.toml phases --corner tt,slow,fast`, 19:20): every row met at
  40, 50 and 60 %: phiT at least 1.44 ns (fast), phiP's lead at least 1.03 ns (slow), least gap
  0.32 ns (fast), one pump phase across each edge; at the four crossings (19:24) phiT 1.23 ns
  (ss_passive_bcs) and the lead 0.61 ns (slow_cold) at worst, against 1.29 and 0.87 ns on the first
  cell; propath 508 uW at tt;
- transfer (19:28): hold pole 0.355 to 0.406, remnant 1.09 to 2.73 % (doc/notes/propath-remnant.md);
  transfer_duty within 0.003 % (step) and 0.01 % (pole) of 50 %;
- loop (`signoff sim signoff/wakto.toml loop --corner tt,slow,fast`, 19:28 to 20:30): every row
  met: lock residual at most 3.89 ps (slow), lock flag, count and ten-cycle correction right at
  both ratios, model_agreement 3.5 to 4.5 %, tencycle_model at most 18.8 % (fast), open drift
  -0.21 to +0.66 ps, power 5.96 to 8.66 mW;
- spe (`signoff sim signoff/wakto.toml spe --corner tt,slow,fast`, 19:28 to 20:58): -1.71 to -0.40 ps
  at the corners and -4.11 to +2.12 ps over the seven mismatch samples at tt that had finished when
  the run was stopped for CI (samples 8 to 10 did not finish);
- model (same hours): bandwidth 1.70 to 2.52 MHz and peaking at most 1.08 dB at every corner and
  temperature, the ramp and calibration-failure rows met, jitter 0.478 ps at tt (estimate);
- spur (`signoff sim signoff/wakto.toml spur --corner tt,slow,fast --samples 0`, 20:58 to 21:00):
  -78.6 / -76.5 / -77.8 dBc at tt / slow / fast, the fref tone each time, with 8 to 20 uV of fref/2
  on vh; the single capacitor gives -69.7 / -69.2 / -59.3 dBc. No mismatch sample was run;
- the planted cases: the gap case (transfer window from refd2) gave a least gap of 0.11 ns at tt,
  the toggle clocked by f's rise gave one_phip 0 at tt, slow and fast at every duty.

## Why it is not in the cells either
The loop bench took 114.0 / 109.4 / 116.9 CPU-minutes at tt / slow / fast, each 340-cycle settling
run about 33 CPU-minutes (1997 s at tt, N = 32), against 115.6 / 108.3 / 119.6 for the first cell
in its fresh-clone run. The runs shared the machine with the spe, model, spur and tank benches and
hand runs, so the figures carry the crowding, but they show no gain from the 65 MOS cut. The
settling run took 335 time points a cycle, as the single capacitor's did (333 at edge 300 in the
run of 81ddf21): the second half adds no time points, it makes each one dearer, and each point
evaluates every device of the deck. The settling deck holds 434 MOS with this cell (refbuf 4, bias
17, pfd 74, bbflop 58, propath 279, varactor 2) against 333 with the single capacitor and 499 with
the first two-half cell. The cell was not run whole: with loop benches as costly as the first
cell's, whose spec check took 108 minutes without its spur runs (doc/notes/propath-halves.md), a
whole `.ci/run` would come to CI's 120-minute bound on the idle machine. The cells therefore keep the single capacitor, and the
two-half cell waits for a deck of about the single capacitor's size: a lighter detector and
decision flop (132 MOS between them) as well as a lighter clock generator, or a change in how the
loop benches hold the blocks (doc/notes/ci-time.md).

## What failed on the way, and its fix
Hand runs of the phases bench (`signoff sim signoff/wakto.toml phases --corner tt,slow,fast` and
`signoff sim benches/crossings.toml phases --corner ...`, schematic, 2026-12-26 18:30 to 19:25):
- Single-strength NANDs (sg13g2_nand2_1, nand3_1) for the phases, each driving its wire, a
  driver's input stage and the pass-gate node behind it (about 80 fF), took 0.6 ns at slow: the
  transfer opened 4.1 ns after the edge, past the bench's search window of 4 ns, and phiT at fast
  fell to 1.20 ns, as a three-high NMOS stack opened it slowly and a PMOS closed it fast. Fix:
  double-strength NAND2s and the transfer window w3 = f and refd3 in one AND as before; the bench
  then found the edge before each transfer within a whole period.
- The pump window x = not (f and refd2) of the first cell rises at W, while the half that has just
  transferred stays selected until the toggle flips: its pump NAND pulsed low for 0.24 ns at slow
  at each W (60 % duty), onto the capacitor that had just left vh. The driver filtered it there,
  and the first cell's three-input ANDs filtered it too, but nothing held that at every corner.
  x = not refd2 removed it, but the next half's pump phase then waited for refd2 to fall and the
  lead at slow and -40 C fell by 0.3 to 0.5 ns. Fix: x opens when rx, refd through a gap cell of
  3 um (0.2 to 0.45 ns), falls: after the old half is deselected (0.7 ns after W at slow and -40 C,
  x opens at 1.0 ns) and before the next is selected (1.2 ns). In the phases decks of the cell at
  tt, slow and fast and at the four crossings (one duty each), no phase NAND, dump NAND or pump
  phase stayed across mid-rail for less than 1.28 ns, the shortest being the transfer's own NAND
  at ss_passive_bcs. The first cell's glitch stands as found; it is not in the cells.
- A NAND latch in place of the frame flip-flop, set by a pulse of ref and its inverted RC copy
  (about 0.3 ns), did not set at ss with fast passives: the pulse ended before f reached
  mid-rail, and the cell made no phases (crossing ss_passive_bcs). Made self-ending (a third input
  on fb), it set everywhere, but its direct clear shortened W by 0.14 ns and phiT at that crossing
  fell to 1.09 ns.
- A master-slave toggle of two static latches on f and fb (16 MOS) flipped one way 0.1 ns after W
  and the other 0.34 ns after (slow and -40 C): the slave's clocked feedback held s low against the
  NMOS of its pass gate until f fell. With the NOR that selected the second half, that half's pump
  phase opened 0.5 ns later than the first's, and the lead at slow_cold was 0.44 ns.
- Both went back to the first cell's kit flip-flops (54 MOS more than the latch and static toggle),
  with which the crossings read the figures above.
- With the static toggle, the planted toggle case (its f and fb swapped) left one_phip at 1 at
  every corner: the selection changed 0.6 to 1.1 ns after the edge, after refd, so the figure's
  three reads (0.4 ns before the edge, at it, just before refd) all saw the old half, though the
  lead and gap rows failed. The half must still be on the pump when its bottom plate opens at
  refd and until refd2 closes the pump phase, so that cell's phases bench read a fourth time,
  just before refd2.
- The transfer bench read vh - vcm 0.5 ns before each edge. With the static toggle at slow and
  -40 C each reset started about 0.3 ns before that read, and the reset's start kicks vcm by about
  a millivolt in proportion to what the half held: the remnant read 7.6 % and -4.4 % and the hold
  pole 0.346 and 0.408, where the same reads of vh itself gave 1.7 % and 2.2 % and 0.388 and 0.412;
  moving the read within the cycle moved the figures of vh itself by at most 0.25 points against
  up to 9 for vh - vcm (copies of the deck, 18:50). That cell's transfer and transfer_duty benches
  read vh as it stands (doc/notes/propath-remnant.md).

## Third build: the frame and the toggle as true single-phase flops (commit e9cfa54, in main's history)

### Cause
The second build's settling decks were dearer a time point than their device count says. A
40-cycle piece of the settling run at tt (N = 32, the deck of the loop bench with its controller,
`.tran` cut to 322 ns, ngspice alone with one thread, 2026-12-27 00:30) took 441.8 CPU-s with the
second build's cell (13654 time points; the deck and cells of its loop bench's hand run at tt,
19:40) against 312.6 CPU-s with the single capacitor (13425 points; the deck of the fresh-clone
run of 811b2b7): 1.41 times the cost for 1.30 times the MOS (442 against 340 in the deck's blocks,
counted by expanding every kit cell of each run's cells.spice). The two kit flip-flops (sg13g2_dfrbp_1) were
68 of the cell's 279 MOS, with a dozen internal nodes each, and both only switch once a cycle.

### Fix
- The frame is a flop of the cell's own, propath_frame: D tied high, so its first stage is one
  precharge PMOS; x precharges while ref is low, y evaluates on ref's rise and q follows y. The
  Schmitt trigger's reset pulls x low, y high and q low whatever level ref has, so that a
  reference still high after W cannot set it again, and a weak keeper from qn holds q through ref's
  low phase. 18 MOS with its reset inverter and two output inverters, against 34 and an inverter.
- The toggle is a nine-transistor true single-phase flop with its inverted output fed back,
  clocked by fn, with a keeper and two output inverters: 15 MOS against 34.
- The light drivers of the pump, reset, bottom-plate and dump switches take qb from one inverter
  and q from two (6 MOS against 8): qb leads q by one inverter, which moves no charge that reaches
  vh, since those edges land while vh is cut off from them.
- The new frame sets f about 0.2 ns sooner after the edge and clears it sooner after the RC
  trips, so W came out 0.3 to 0.6 ns shorter: phiT at ss_passive_bcs read 0.99 ns. The frame's
  rppd went from 21 to 25 um (about 13.4 kohm), and the toggle's two gap cells from 5 to 6 um of
  cmim, since the faster toggle had left 0.23 ns from a transfer's end to the other half's
  selection at fast (row phase_gaps, at least 0.25).
- The cell holds 221 MOS, 381 in the deck's blocks (refbuf 4, bias 22, pfd 74, bbflop 58 and
  varactor 2 besides) against 340 with the single capacitor, counted the same way. The
  same 40-cycle piece took 338.1 CPU-s (13709 points), 1.08 times the single capacitor's; run side
  by side on a loaded machine, 575.6 against 533.7 CPU-s, again 1.08.

### What it measured (schematic, hand runs of 2026-12-27 on the cell of e9cfa54)
- phases (`signoff sim signoff/wakto.toml phases --corner tt,slow,fast`, 02:17): every row met at
  40, 50 and 60 %: phiT at least 1.60 ns (fast), the lead at least 1.30 ns (slow), least gap 0.29 ns
  (fast), one pump phase across each edge; propath 492 uW at tt. At the four crossings (02:17 to
  02:21) phiT 1.19 ns at ss_passive_bcs, 0.01 ns short of its row, and the lead 0.66 ns at
  slow_cold (doc/crossings.md); the frame's rppd at 25.5 um gave 1.24 and 0.58 ns on a copy;
- transfer (02:17 to 02:25): hold pole 0.354 to 0.407, remnant 0.99 to 3.11 %; transfer_duty within
  0.05 % (step) and 0.22 % (pole) of 50 %;
- loop (`signoff sim signoff/wakto.toml loop --corner tt,slow,fast`, 02:17 to 03:37): every row
  met: lock residual at most 3.46 ps (slow), lock flag from reference edge 322, count and ten-cycle
  correction right at both ratios, model_agreement 3.0 to 4.9 %, tencycle_model at most 24.5 %
  (fast, N = 32), open drift +0.02 to +0.45 ps, power 5.95 to 8.63 mW;
- spur (`signoff sim signoff/wakto.toml spur --corner tt,slow,fast --samples 0`, 03:18 to 03:25):
  -63.5 / -69.8 / -62.8 dBc at tt / slow / fast, with 38 / 353 / 903 uV of fref/2 and 1604 / 443 /
  1515 uV of fref on vh. The toggle's clock inverter on the frame flop's output (where it keeps the
  lead at slow_cold) lets the toggle's state reach W again at slow and fast, less than on fn; on f
  (one gate later, the lead at slow_cold 0.47 ns) it gave 9.6 uV at tt (02:10);
- spe and model on the cell whose toggle was clocked from fn (the same cell but for that wire;
  `signoff sim signoff/wakto.toml spe|model --corner tt,slow,fast`, 00:45 to 02:00): static phase
  error 0.46 / 1.27 / 0.77 ps at tt / slow / fast; bandwidth 1.70 to 2.18 MHz and peaking at most
  1.00 dB at every corner and temperature, the ramp and calibration-failure rows met, jitter 0.479 ps
  at tt, N = 32 (model, estimate); the same benches on the final cell ran in its whole run;
- the planted cases on the first form of this build (hand runs on a copy, `phases --corner tt`,
  00:50 to 00:58): the toggle clocked at the frame's rise gave one_phip 0 and a lead of -1.51 to
  -1.37 ns at every duty; the transfer window from refd2 gave a pump-to-transfer gap of 0.27 ns at
  tt, 0.39 ns at slow and 0.20 ns at fast, so the gap row catches it at the fast corner: the light
  drivers close the pump phase one inverter sooner than the second build's, which left 0.11 ns.

### Why it is not in the cells yet
The fresh-clone `.ci/run` of e9cfa54 (empty HOME, CI=true, started 2026-12-27 03:18, nothing else
on the machine after 03:38) had not ended at 04:53, 95 minutes in:
- its 281 unit tests passed (869 s beside sign-off, which shared the machine's first 20 minutes
  with the hand runs above);
- its loop benches at tt and slow gave the same figures as the hand runs (they are deterministic)
  and took 3460 s and 3770 s; at 04:23 the fast loop bench was in its last ten-cycle runs and the
  spe, model, spur and tank benches had only begun;
- its settling runs took 1969 to 2069 CPU-s against 1231 to 1678 in the fresh-clone run of 811b2b7
  (the single capacitor, 2026-12-26), but the ten-cycle aim runs, whole-IP decks in which the cell
  is a small part, took 1.25 to 1.6 times as long as there too: the machine ran slower that day, so
  these figures measure the machine as much as the cell. The side-by-side runs of the settling
  deck's first 40 cycles (above) give the cell 1.08 times the single capacitor's cost a time
  point.

At that pace the whole run would take near two hours (an estimate from the runs still to come), over CI's
120-minute bound on a machine of CI's speed, so the cells keep the single capacitor. The cell
waits for a whole run inside that bound: on a faster day of this machine, or with less in the
settling decks (the detector and the decision flop are 132 MOS of the 383 in its blocks).

### What failed on the way, and its fix
- The reference spur bench on the first form of this build (`signoff sim signoff/wakto.toml spur
  --corner tt,slow,fast --samples 0`, schematic, 2026-12-27 01:40 to 02:00) met its row, but read
  183 to 328 uV of fref/2 on vh, where the second build read 8 to 20 uV. Copies of the cell, each
  changed in one thing, in the spur bench at tt (02:00 to 02:10):

  | cell | fref/2 on vh (uV) | fref on vh (uV) | ref_spur_dbc |
  |---|---|---|---|
  | as first built: both flops of the cell's own, the toggle clocked by fn | 328 | 1551 | -63.8 |
  | the toggle's two outputs made equal in delay (a pass gate before one inverter) | 305 | 1570 | -63.7 |
  | the second build's light drivers | 254 | 1486 | -64.1 |
  | the kit flip-flop as the frame, the new toggle | 265 | 667 | -71.1 |
  | the new frame, the kit flip-flop as the toggle | 19 | 1653 | -63.2 |
  | the new toggle clocked by an inverter of its own from f | 9.6 | 1431 | -64.5 |

  Cause: the true single-phase toggle's clock load changes with its state, and it sat on fn, which
  also drives the frame's RC (through its own inverter) and the NMOS that empties it. Every other
  cycle the RC started a little differently, W moved by about a picosecond, and the transfer ended
  at another point of the 8 GHz ripple that the tank puts on vh through the varactor. Fix: the
  toggle is clocked by an inverter of its own (2 MOS; the cell holds 223). On f it took two gates
  off the lead at slow_cold (0.47 ns at the crossing, 02:17), so the inverter sits on the frame
  flop's output fx beside fn's; there it leaves 38 / 353 / 903 uV of fref/2 at tt / slow / fast
  (above), where f's left 9.6 uV at tt. A stronger separation of the toggle's clock from the frame
  is open.
- The fref tone itself follows where in the tank's cycle the transfer ends: 667 uV with the kit
  flop's frame, about 1.5 mV with the new one at tt, against 765 uV for the single capacitor in its
  runs of 2026-12-24 and 2208 uV at fast there. It is not a fault of either frame; the loop's lock
  fixes the tank's phase at the reference edge, and W sets the sampled point.

## The third build on the CI cuts, the frame's rppd at 25.5 um (branch halves-v4)

The cell of e9cfa54 with the frame's rppd at 25.5 um in place of 25, on the tree of main after
9aa0459 (lock windows from the start of tracking, the settling run ending 100 cycles after lock,
the transfer deck cut to the rows' two cases). Hand runs, schematic, 2026-12-27, each at nice 19
beside main's fresh-clone run until 10:30:

- phases at tt, slow and fast (08:50 to 09:00): every row met at 40, 50 and 60 %: phiT at least
  1.643 ns (fast, 40 %), the lead at least 1.237 ns (slow, 50 %), least gap 0.289 ns (fast, 50 %),
  one pump phase across each edge. At the four crossings (09:30): phiT at least 1.241 ns
  (ss_passive_bcs, 50 %), where 25 um gave 1.19 ns, and the lead at least 0.580 ns (slow_cold);
  least gap 0.328 ns (fast_hot_low): crossing_transfer_width is met.
- transfer at tt, slow and fast, -40 C and 125 C (the short deck, 09:00 to 09:10): hold pole 0.336
  to 0.407; remnant 0.03 to 3.10 % (8 of 12 values over 1 %, worst fast, -40 C): still missed.
- transfer_duty (09:10 to 09:20): step within 0.071 % and pole within 0.166 % of 50 %.
- loop at tt (10:31 to 11:05): every row met: lock 3.09 / 4.48 ps with the flag set at edges
  130 / 178 (N = 31 / 32), model_agreement 4.06 / 4.14 %, tencycle_model 0.73 / 5.53 %, drift
  -0.033 / +0.085 ps a cycle, power 7.31 / 7.35 mW; 107.7 CPU-minutes on a machine shared with
  another loop bench.

- loop at slow and fast (10:57 to 11:28): every row met: lock 4.12 / 3.04 ps (slow, N = 32 / 31)
  and 3.83 / 4.14 ps (fast), the flag set at edge 146 (slow) and 130 (fast), model_agreement at most
  5.10 %, tencycle_model at most 22.3 % (fast), drift at most +0.83 ps a cycle (fast), power 5.95
  to 8.63 mW.
- spur at tt, slow and fast with no mismatch samples (10:57 to 11:28): ref_spur -69.0 / -69.7 /
  -61.6 dBc; the hold node's fref/2 ripple 188 / 358 / 1044 uV.

Not yet run on this branch: spe and model at every corner, the mismatch samples, and a fresh-clone
`.ci/run`; the cell is not in main's cells until that run ends inside CI's bound.
