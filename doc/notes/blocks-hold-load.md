# blocks: the varactor loads the hold node three to four times more than its budget

## What failed
The plan's hold capacitance of 0.20 pF counts 40 fF of varactor, and the transfer bench stands in
a 40 fF cmim for it. With the varactor itself on vh, biased and AC-coupled as in the vco level and
with the tank's swing on its gates, the proportional path's step falls from the transfer bench's
0.20 mV/ps to 0.17..0.18 mV/ps and the hold pole rises from 0.39..0.42 to about 0.50 (tt, 27 C).
The loop gain with the hold node's memory comes out at 0.072..0.079 at tt over -40..125 C, at the
bottom of the 0.070..0.105 window (`blocks.measure` at tt through a scratch signoff bench,
2026-12-22, blocks.py of 373470f, schematic).

## Cause
The varactor pair (2 x 13/0.5 um, rfmode=1) draws about 165 fF from vh over a cycle at tt with or
without the swing (hand run of the varactor network alone, 20 mV step on vh, charge over 11 ns),
against the 40 fF budget. Ch is then near 0.32 pF, a = Ch/(Cs+Ch) near 0.45, and each sample moves
vh less.

## Fix
The block measurement takes the real load (`blocks.propath_body`), so the model and the loop see
the measured gain. The design fix is open: either the hold cmim shrinks by the varactor's excess
(0.114 pF of cmim leaves little to take), or the pump current or Cs is set for the measured Ch.
