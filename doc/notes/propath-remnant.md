# Proportional path: what vh keeps two cycles after a lone step

This note is of the cells with two sampling halves (commits c9c7161 and 6dc93e7, and the lighter
version of 07861b0), which are not in the cells; doc/notes/propath-halves.md and
doc/notes/propath-halves-clock.md say why. The remnant row stood in signoff/pending while each was
in the tree.

## What failed
The transfer bench's remnant figure (vh two cycles after a lone 100 ps step, less the hold pole's
a^2 of the step, as a share of the step) read 1.65 % for +100 ps and 2.91 % for -100 ps at tt and
125 C on the two-half cell, against the remnant row's 1 % (`signoff sim signoff/wakto.toml transfer
--corner tt --at temp=125`, schematic, 2026-12-26 13:15). The first cut gave 1.6 to 4.0 % at every
corner and end of the temperature range.

## Cause
It is not the reset. Each half's capacitor read at the end of its transfer and at the end of the
reset that follows (the same run) held 30.58 mV and 14.20 mV after the transfers, and 2.234 mV
and 2.239 mV after the resets: what a reset leaves does not follow what the capacitor held (about
0.03 % of the difference), so the plate-to-plate reset of about 7.5 ns empties Cs. The 2.2 mV left
on both is the reset switch's own charge as it opens, the same every cycle.

What the figure reads is memory outside Cs. Hand runs of copies of that deck (tt, 125 C) took it
apart:
- with 1 uF on vcm the remnant fell to 0.56 % and 1.33 %: the bias block's vcm node, then 7.5 kohm
  into 4 pF, takes the pump's charge through the bottom plate in each pulse and the transfer's
  charge in each phiT, and gives it back over about 30 ns;
- with 1 uF on vcm and on the pump's two bias nodes (vbp and ibias) it was 0.46 % and 1.75 %, so
  the pump's bias is not the rest of it;
- with no pulses after the first zero-error cycles, vh - vcm held 7.875 mV within +-5 uV at every
  read, so the drift seen between the cases comes from the pulses themselves. The likeliest store
  is the pump's source nodes, which float while their switches are open and drain through their
  current sources into the pump output for several cycles, more after a long dn pulse.

## Fix
- The bias block's vcm divider is 3 kohm a side in place of 15 kohm (1.5 kohm into the same 4 pF),
  so vcm settles within about four cycles. It costs about 0.19 mW. In a copy of the model bench's
  small-error deck at slow and 125 C the node then started 2.2 mV off its rest against 15.2 mV, and
  the fitted hold pole from the fourth cycle on was 0.421 against 0.420 from the sixteenth (0.524
  against 0.449 before). The proportional-path block decks therefore lead with eight zero-error
  cycles in place of sixteen, the rest deck runs ten, and the spur bench settles eight.
- On the cell with that divider the remnant figure is 0.71 to 2.88 % over the three corners at
  -40 C and 125 C, 1.53 % and 2.63 % at tt and 125 C (`signoff sim signoff/wakto.toml transfer
  --corner tt,slow,fast`, schematic, 2026-12-26 14:05), so 1.5 kohm is still far from the ideal
  vcm's 0.56 % and 1.33 %. The halves' capacitors after their resets agree within 12 uV (slow,
  125 C: 1.632 against 1.644 mV) where they held 11.5 and 24.8 mV before them, under 0.1 % of the
  difference, and the bench now prints that share as reset_kept_pct.
- The pump's source-node memory and the rest of vcm's are not mended. The row stood in
  signoff/pending with its figures while that cell was in the tree (113856f, 6dc93e7).

## The cell with the lighter clock generator (07861b0)
- The bench read vh - vcm. On a variant of the cell with a static-latch toggle (not kept,
  doc/notes/propath-halves-clock.md) each reset at slow and -40 C started about 0.3 ns before the
  read, and its kick on vcm, about a millivolt and in proportion to what the half held, came into
  the figure: 7.6 % and -4.4 % (`signoff sim signoff/wakto.toml transfer --corner slow`,
  schematic, 2026-12-26 18:42), where reads of vh itself gave 1.7 % and 2.2 % and moved by at most
  0.25 points over the cycle. The transfer and transfer_duty benches of 07861b0 read vh as it
  stands, which is what the varactor sees.
- On the cell of 07861b0 the remnant was 1.09 to 2.73 % and the hold pole 0.355 to 0.406 over the
  three corners at -40 C and 125 C with that read (`signoff sim signoff/wakto.toml transfer
  --corner tt,slow,fast`, schematic, 2026-12-26 19:28). A copy of the bench with the old read gave
  1.56 to 2.71 % and 0.330 to 0.381 at tt and slow (same hour): on this cell the two reads differ
  by the part of vh that follows vcm, not by a kick.
- The row stood in signoff/pending (attempts below). With 1 uF on vcm in a copy of the deck (tt,
  125 C, the static-toggle variant) the remnant was 0.29 % for +100 ps and
  1.66 % for -100 ps: vcm holds most of the positive sign's remnant, and the pump's down side most
  of the rest.
- The down side's share is the source node sn. Copies of the transfer deck of this cell at tt and
  125 C, each with 1 uF on vcm (hand runs, 2026-12-26 19:35 to 19:44): as built 0.60 % and 1.33 %;
  with the dump switch on an ideal 0.601 V source 0.61 % and 1.32 %; with 1 uF also on the pump's
  bias nodes 0.40 % and 1.96 %; with sn's 40 fF cmim cut to 1.5 fF -0.70 % and 7.34 %. sn recovers
  through its current source over more than a cycle after a pulse, so each pulse's tail depends on
  the pulses before it, and the cmim that matches the two tails of the detector's reset pulse
  (doc/notes/propath-offset.md) sets how long that lasts. A pump whose source nodes are held
  between pulses, or one that steers its current instead of switching it off, would remove it;
  neither is built.
- Second attempt, sn's cmim sized for the remnant in place of the offset (copies of the same deck,
  tt, 125 C, 19:50): 40 fF (as built) 1.59 % / 2.55 % with offset 1.7 mV; 60 fF 3.27 % / 1.09 %
  with -3.9 mV; 80 fF 5.86 % / 0.07 % with -9.0 mV; 60 fF with 1 uF on vcm 1.80 % / 0.24 %. The
  two signs trade against each other and against the offset, and no size meets 1 % for both, so
  that cell kept 40 fF; two attempts recorded.
