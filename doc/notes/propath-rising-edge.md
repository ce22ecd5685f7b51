# Proportional path: phases from the reference's rising edge

## What failed
The phase generator times phiT's end and phiR's start from the reference's falling edge
(T = ref and refd, R = refd2 and not ref). With a 45 % reference phiT is 1.083 ns at slow, under the
transfer_width row's 1.2 ns, and with 55 % phiP opens only 0.319 ns before the reference edge at
slow (0.75 ns at 50 %).

## First sizing, tried and not in the cells
A frame refw rose with ref and fell a fixed RC delay later; every boundary was timed from it,
so the phases no longer depended on the duty. `signoff sim signoff/wakto.toml phases --corner
tt,slow,fast --at duty=0.4,0.6` (schematic, 2026-12-24 05:35) gave the same figures at 40 % and
60 % to 0.01 ns (the circuit is kept on the branch propath-rising-edge):

| corner | refd (ns) | phiP lead (ns) | phiT (ns) | phiR (ns) | least gap (ns) |
|---|---|---|---|---|---|
| tt | 1.08 | 2.04 | 1.46 | 0.64 | 0.47 |
| slow | 1.44 | 0.23 | 1.80 | 0.78 | 0.64 |
| fast | 0.82 | 3.49 | 1.17 | 0.51 | 0.34 |

The first frame, a kit flip-flop clocked by ref, put its clock-to-q (0.38 ns at slow) in front of
every boundary; a NAND latch set by a 0.3 ns pulse at ref's rising edge replaced it.

## Cause
Every boundary became an RC or gate delay from one edge. From the edge to phiP's opening the chain
takes 5.96 ns at tt, 7.77 ns at slow and 4.51 ns at fast, a slow-to-fast ratio of 1.72, most of it
in the gap cells and the Schmitt and gate delays. The phiT of the cells ends on the falling edge, an
absolute 4 ns that no corner moves. With the chain scaled as a whole, phiP's lead of at least
0.4 ns at slow caps the chain at tt at about 5.8 ns, which leaves phiT about 1.07 ns at fast, under
1.2 ns. No frame length meets both.

## Next
- Take the reset into the start of phiP, where the dump switch already holds pout at vcm, so that
  the chain loses a phase and two gaps.
- Gap cells whose delay is mostly the rppd and cmim, so that the gaps spread less than 1.7 times
  between slow and fast while the least stays above 0.25 ns.
- A phiT end from a delay trimmed to the 8 ns period.
