# Divider: program counter ring had stray cycles

The program counter is a mod-15 Johnson ring of eight flops with j1 <= NOR(j7, j8). Its 15 legal
states are the thermometer codes, but an exhaustive walk over all 256 power-up states found four
further cycles of 15, 5 and 3 states that never return to the legal ring. A divider that powers
up in one of them counts a wrong ratio forever, and no reset pin is provided.

No single gate of the form "previous stage AND/OR one other stage" removes them. A search over
every three-input function at each stage found that stage 4 taking MAJ(j1, j3, j4) in place of
j3 keeps the 15 legal transitions unchanged and leaves no other cycle; the worst power-up state
reaches the legal ring in 9 counter clocks. The mc and fb flops decode the next state of the ring,
so they are right one clock after the ring. A walk of the prescaler and counter together from
200 random power-up states gives the right count and duty from the third feedback edge on at
both ratios, at most two wrong periods after the first edge (tests/test_divider_logic.py).

One-off transistor runs at tt (N = 32), started by .ic on the flops' storage nodes in the
3-state and the 5-state stray cycle, counted 32 from the second and the first fb period.

Fix: a mirror majority gate and an inverter in front of j4 (counter.spice, XM9 to XM20).
