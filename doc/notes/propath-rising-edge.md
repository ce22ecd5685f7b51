# Proportional path: phases from the reference's rising edge

## What failed
The phase generator of the cells times phiT's end and phiR's start from the reference's falling
edge (T = ref and refd, R = refd2 and not ref). With a 45 % reference phiT is 1.083 ns at slow,
under the transfer_width row's 1.2 ns, and with 55 % phiP opens only 0.319 ns before the reference
edge at slow (0.75 ns at 50 %).

## Tried on the branch propath-rising-edge, not in the cells
A frame refw rises with ref and falls a fixed RC delay later, and every boundary is timed from it,
so the phases do not depend on the duty. It is a NAND latch, set by a 0.3 ns pulse at ref's rising
edge and reset by an RC-and-Schmitt delay of its own output that acts on the rising edge alone.

Two tries came first (`signoff sim signoff/wakto.toml phases --corner tt,slow,fast --at
duty=0.4,0.6`, schematic, 2026-12-24 05:25 to 05:35):
- A kit flip-flop clocked by ref put its clock-to-q (0.38 ns at slow) in front of every boundary.
- With the latch, the phases were equal at 40 and 60 % to 0.01 ns, but phiP opened 0.23 ns
  before the edge at slow and phiT was 1.17 ns at fast. From the edge to phiP's opening the chain
  took 5.96 ns at tt, 7.77 ns at slow and 4.51 ns at fast, a slow-to-fast ratio of 1.72, most of it
  in the gap cells and the Schmitt and gate delays, while the cells' phiT ends on the falling edge, an
  absolute 4 ns that no corner moves.

Two changes take time off the chain where it binds. refd's RC is 2.4 kohm in place of 4.5 kohm, so
phiT starts earlier and is longer at every corner while phiP's opening does not move; phiP then
closes about 0.1 ns sooner after the edge, and the clip of the proportional step shrinks by about
4 % (0.873 ns against 0.910 ns at tt, 27 C, model bench's block decks). phiR's delay into phiP is
6 fF in place of 55 fF, the one gap with room at fast (0.33 ns against the row's 0.25 ns).

## Runs
`signoff sim signoff/wakto.toml phases --corner tt,slow,fast` at 50 % (schematic, 2026-12-24 06:00)
and with `--at duty=0.4,0.6` (06:30); 40, 50 and 60 % gave the same figures to 0.01 ns:

| corner | refd (ns) | phiP lead (ns) | phiT (ns) | phiR (ns) | least gap (ns) |
|---|---|---|---|---|---|
| tt | 0.86 (0.94) | 2.25 (1.47) | 1.70 (2.13) | 0.64 (0.67) | 0.46 (0.47) |
| slow | 1.21 (1.25) | 0.50 (0.75) | 2.04 (1.49) | 0.78 (0.78) | 0.63 (0.64) |
| fast | 0.63 (0.71) | 3.66 (2.08) | 1.36 (2.61) | 0.51 (0.57) | 0.33 (0.34) |

In brackets, the cells' falling-edge timing at 50 % (CI run of 46c3a0c). phiT is now longest at slow, where the
switches are weakest, and shortest at fast, where they are strongest.

## The crossings, and why this sizing is not in the cells
`signoff sim benches/crossings.toml phases transfer_duty --corner
slow_cold,fast_hot_low,ss_passive_bcs,ff_passive_wcs` (schematic, 2026-12-24 06:35 to 06:55):

| crossing | refd (ns) | phiP lead (ns) | phiT (ns) | phiR (ns) | least gap (ns) | hold pole (+ / -) |
|---|---|---|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 1.21 | -0.09 | 2.38 | no window | 0.64 | 0.90 / 0.87 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | 0.74 | 3.35 | 1.30 | 0.47 | 0.38 | |
| ss_passive_bcs | 1.06 | 1.98 | 1.36 | 0.49 | 0.52 | 0.49 / 0.62 |
| ff_passive_wcs | 0.75 | 2.37 | 1.99 | 0.74 | 0.34 | 0.34 / 0.38 |

At ss, 1.14 V and -40 C the chain from the edge overruns the 8 ns period: phiP opens after the edge
and the reset finds no window. The cells' falling-edge timing gives a 0.50 ns lead there. The slow
corner's hold-pole row at -40 C is that same point, so the sizing cannot stand, and the cells keep
the falling-edge timing until one of these is built:
- the reset taken into the start of phiP, where the dump switch already holds pout at vcm, so that
  the chain loses a phase and a gap;
- gap cells whose delay is mostly the rppd and cmim, so that they spread less between corners;
- a phiT end from a delay trimmed to the 8 ns period.

## The budget of a frame from the rising edge
Neither branch is on main any more, so the cells still time phiT's end and phiR's start from the
falling edge. Whatever the frame, each corner bounds it. Take a frame that rises with ref and
falls a fixed W later, with ref replaced by it in the cells' phase logic. Then phiT is W - C1 and
phiP's lead before the next edge is 8 ns - W - C2, where C1 and C2 are the cells' delays ahead of
phiT's start and behind phiT's end. The phases bench at 50 % (`signoff sim signoff/wakto.toml
phases --corner tt,slow,fast` and `signoff sim benches/crossings.toml phases --corner slow_cold`,
schematic, cells of b81af3b, 2026-12-25 22:50 to 23:00) gives them, and with them the window
that W must fall in for phiT of at least 1.2 ns and a lead of at least 0.4 ns:

| corner | C1 (ns) | C2 (ns) | W (ns) |
|---|---|---|---|
| tt | 1.87 | 2.53 | 3.07 to 5.07 |
| slow | 2.51 | 3.25 | 3.71 to 4.35 |
| fast | 1.39 | 1.92 | 2.59 to 5.68 |
| ss, 1.14 V, -40 C | 2.62 | 3.50 | 3.82 to 4.10 |

The windows meet only between 3.82 and 4.10 ns, so W would have to hold within 3.5 % over process,
supply, temperature and the passives. An rppd-cmim RC into a Schmitt trigger, as refd is, spans
0.71 ns at fast to 1.30 ns at ss, 1.14 V, -40 C; a W built that way that is 4.0 ns at the cold end
is about 2.2 ns at fast, where phiT would be 0.8 ns. The rising-edge timing therefore needs a
shorter chain at the cold end first (one phase and its gaps fewer, for instance the reset taken
into the start of phiP), or a frame that does not follow the corner. It stays open as
propath_rising_edge.

What limits each of those, as read from the kit and the cells (no deck was run for them):
- The passives alone spread an RC delay by about 1.5 times: rppd is 234 to 286 ohm per square from
  bcs to wcs, and cmim moves the same way, so no rppd-cmim frame holds 3.5 %.
- The chain between phiT and phiR holds two gap delays, phiT to its late copy phitl and phitl to
  phiR, since the locked nonoverlap_gap row judges every gap between the transfer and reset phases
  and between an early phase and its late copy; both are 0.35 ns at fast and 0.66 ns at the cold end.
- The reset through the pump-side switch and the dump switch at the start of phiP would need both as
  wide as the reset pairs, which would load pout, whose own charge already takes 9 % of the step.
- The divider's feedback is high for 50.03 % of its period at N = 32 (doc/divider.md), a frame of
  4.0 ns at 4 GHz, but it lines up with the reference only in lock, and TRACK starts with any
  phase error.
The branch propath-r14 met the phases and transfer rows at 40, 50 and 60 % at every corner and
crossing (schematic, as signoff/pending recorded it), so a chain that fits exists, but its
structure was not written down on main and went with the branch.

## A rising-edge frame built and run whole, not in the cells

The frame below was built on a copy of the cells (2026-12-26) with its rows, the transfer_duty
bench and the fault transfer_end_on_ref_fall. Its whole sign-off run failed (last section), so the
cells here keep the falling-edge timing; none of its rows, benches or faults is in this tree.

### The frame
Three changes, all in cells/propath.spice:
- **A frame f from the rising edge alone.** A NAND latch is set by a 0.2 ns pulse at ref's rising
  edge and reset when its own delayed copy crosses an inverter's threshold. Every boundary is timed
  from f (refd, refd2 and the raw phases), so the reference's falling edge moves nothing.
- **The frame's width mostly RC.** A buffer drives 7.8 kohm of rppd into 0.47 pF of cmim (tau about
  3.7 ns), read by an inverter; an NMOS empties the capacitor when f falls. Kit delay cells measured
  on their own (a hand-run deck of inverter, rppd and cmim at the corners and crossings) grow 1.55 to
  1.67 times from the fast corner to ss, 1.14 V, -40 C when the RC is four times their gate delay, and
  1.9 times when it is not. The frame grows 1.69 times (2.77 to 4.69 ns), the gate chain around it
  1.9 times, which is what opens a window.
- **A shorter chain behind phiT.** phitl, the bottom-plate switch of the transfer, now stays closed
  through phiR (it is held by er before d2t lets go), so phiR starts one gap delay after phit falls
  in place of two, and the phitl-to-phiR gap is gone: both switches tie the bottom plate to vcm. phiR
  ends earlier (refd2's rppd 5 kohm in place of 9), and its delay into phiP is the short gap cell
  (20 fF in place of 55 fF). refd's rppd is 3 kohm in place of 4.5, for the latch's delay in front
  of it: phiP still closes at about the same time after the edge (refd 0.91 ns at tt against 0.94).

### Runs
`signoff sim signoff/wakto.toml phases --corner tt,slow,fast --at duty=0.4,0.6` and `signoff sim
benches/crossings.toml phases --corner slow_cold,fast_hot_low,ss_passive_bcs,ff_passive_wcs`
(schematic, 2026-12-26 04:41 to 04:46). At 40 and 60 % every figure agreed to 1e-3 ns:

| corner | frame (ns) | refd (ns) | phiP lead (ns) | phiT (ns) | phiR (ns) | least gap (ns) | propath (uW) |
|---|---|---|---|---|---|---|---|
| tt | 3.56 | 0.91 | 2.48 | 1.73 | 0.72 | 0.47 | 349 |
| slow | 4.56 | 1.26 | 0.79 | 2.05 | 0.94 | 0.64 | 315 |
| fast | 2.77 | 0.68 | 3.80 | 1.42 | 0.55 | 0.35 | 388 |
| slow_cold (ss, 1.14 V, -40 C) | 4.69 | 1.27 | 0.57 | 2.11 | 1.01 | 0.66 | 313 |
| fast_hot_low (ff, 1.14 V, 125 C) | 2.97 | 0.79 | 3.40 | 1.42 | 0.56 | 0.38 | 329 |
| ss_passive_bcs | 3.42 | 1.10 | 2.30 | 1.24 | 0.68 | 0.53 | 300 |
| ff_passive_wcs | 3.84 | 0.83 | 2.43 | 2.20 | 0.75 | 0.39 | 410 |

Rows transfer_width (at least 1.2 ns), phase_gaps (at least 0.25 ns) and the new phip_lead (at
least 0.4 ns) run the phases bench at 40, 50 and 60 %. The binding ends are phiT at the fast corner
(1.42 ns) and at ss_passive_bcs (1.24 ns), and phiP's lead at ss, 1.14 V, -40 C (0.57 ns). The
frame's capacitor costs about 85 uW (0.47 pF x 1.2 V^2 x 125 MHz): the cell draws 349 uW at tt
against 272 uW before.

Transfer bench (`signoff sim signoff/wakto.toml transfer --corner tt,slow,fast --at
temp=-40,125`, schematic, 2026-12-26 04:46 to 04:52): hold pole 0.42 / 0.44 at slow and -40 C (0.52
/ 0.56 with the falling-edge timing and the same switches; 0.89 / 0.97 before the switches were
mended), 0.33 to 0.38 at every other corner and end. The step for +-100 ps at slow and -40 C is
15.5 / -16.4 mV (15.2 / -15.7 before); at tt and -40 C 20.3 / -17.6 mV, as before.

The new bench transfer_duty runs two copies of the transfer bench's set-up side by side, one at the
row's duty and one at 50 %, with the same detector pulses, and prints how far the step for +-100 ps
and the hold pole lie from the 50 % copy (rows transfer_duty_slope and transfer_duty_pole, at most
5 %). At 40 and 60 % at tt, slow and fast every figure lay within 2e-5 % of the 50 % copy (`signoff
sim signoff/wakto.toml transfer_duty --corner tt,slow,fast --at duty=0.4,0.6`, schematic, 2026-12-26
04:48 to 05:00).

### The planted case
tests/faults/transfer_end_on_ref_fall.patch takes ref in place of f into phiT's raw term, so phiT
ends on the reference's falling edge again. On a copy with the patch, the phases bench at 40 % gave
phiT 0.69 ns at slow and 1.37 ns at tt (`signoff sim signoff/wakto.toml phases --corner slow,tt --at
duty=0.4`, 2026-12-26 05:00), and row transfer_width fails; sign-off runs it as a fault.

### The whole run, and what it found
A fresh-clone `.ci/run` of c40a4e3 (this timing, the drawn block's configuration and the banks'
rows; 2026-12-26 06:36 to about 08:40, crowded by other decks for its first hour) gave SIGNOFF FAIL
on three things the single benches above had not reached:
- The model bench at tt stopped in its pump-noise deck: "the pump's up source gives 0.1 uA into
  vcm". That deck holds ref high at its operating point so that phiT holds the dump switch on. With
  every boundary timed from the frame, a held reference no longer selects a phase: the frame's
  only operating point has f low, which is phiP, and the pump then charges the floating top plate.
  The deck needs another way to carry the pump's current into vcm (slow and fast do not run it).
- Three of the spe bench's ten mismatch samples at tt stopped in the rest-level deck (propath_rest
  at 27 C): the level moved by +0.014 then +0.163 mV, +0.129 then +0.428, -0.464 then +0.909 mV
  between windows, not a geometric settling. Not yet run down.
- The loop bench at fast, N = 31: the ten-cycle closed run went from -97.6 to -75.7 ps against
  -96.9 to -91.6 ps open, so correction_sign was 0 and tencycle_model read 110 % (N = 32 at fast
  5.1 %; tt 5.3 / 21.2 %, slow 15.1 / 2.6 %). Every settling run locked (flag at 2.57 us).
These keep the timing off main until they are mended.

After that run, jitter.py's pump-noise deck holds the top plate of Cs at vcm with a source and
reads the pump's current there, since the held path now sits in phiP (the phiP switch is the dump
switch's size). The model bench at tt then ran through (`signoff sim signoff/wakto.toml model
--corner tt`, 2026-12-26 08:19 to 08:35): up current 151.7 uA in a hand run of the deck, jitter
estimate 0.46 / 0.48 ps, but bandwidth 1.40 to 1.79 MHz against 1.63 to 1.86 in the run of 058b7ce
(k 0.0377 / 0.0389 against 0.0386 / 0.0399, pole 0.453 against 0.458, fz over the bandwidth 0.129 /
0.101 against 0.105 / 0.095): the lowest case sits on the row's 1.4 MHz and is not yet explained.
The spe samples that failed show the detector's pulse widths moving by up to 12 ps from cycle to
cycle in the rest deck (sample 9: 289.5 to 302.2 ps; nominal 283.2 ps every cycle), and the rest
level with them.

A copy of sample 9's rest deck with more vectors saved (hand run, 08:36) gave detector pulses of
265 to 268 ps, not the 289 to 302 ps of the whole run, and every edge, the reference's own among
them (driven by an ideal source through refbuf), moved by 1 to 4 ps from cycle to cycle: 3311 time
points in 145 ns at the deck's 50 ps maximum step. The cycle-to-cycle spread follows the deck's time
step rather than the circuit, it seems (not proven), so the rest deck likely needs a finer step around the edges (or tighter
tolerances) before its geometric-settling test can judge this cell.
