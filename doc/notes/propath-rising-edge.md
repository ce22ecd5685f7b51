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
