# Proportional path: the bottom plate opened too late in the two-half cell

This note is of the cell with two sampling halves (commits c9c7161 and 6dc93e7), which is not in
the cells; doc/notes/propath-halves.md says why.

## What failed
In the first cut of the cell with two sampling halves, the phases bench put the gap between a
half's bottom plate opening (phib falling) and its pump phase ending (phip falling) at 0.15 ns at tt
and 0.12 ns at fast, under the phase_gaps row's 0.25 ns (`signoff sim signoff/wakto.toml phases
--corner tt,slow,fast`, schematic, 2026-12-26 12:40). Every other gap held 0.35 ns or more.

## Cause
Both boundaries come from the same event a gap apart: the bottom plate opens at refd and the pump
phase ends at refd2, one delay cell later. The two paths after the event were not alike. The pump
side went through one NAND2 (f and refd2), while the bottom plate went through an inverter on refd
and a NOR3 (f low, refd low, refd3) whose rising output has three PMOS in series. Into the 25 fF of
drawn wire that the schematic now carries, that NOR3 took 0.35 ns, so it ate most of the 0.43 ns
delay cell between refd and refd2. A probe of every inner edge (a copy of the bench's deck with
`meas when` on each node) showed the bottom window opening 0.41 ns after refd.

## Fix
- The bottom window is refd and not refd3, a NOR2 of the inverted refd and refd3. It needs no term
  in f, since refd always falls before refd3 after the frame ends.
- The window and phase gates are the kit's strength-2 cells (nand2_2, nor2_2, and2_2, and3_2), and
  each phase is one AND3 of the toggle, its delayed copy and the window, not two AND2 in a row.
- refd2's delay cell has a 5 um cmim in place of 3.5 um.

The least gap is then 0.28 ns at fast and 0.38 ns at tt, between the same two edges, with phiT
1.48 ns at fast and phiP's lead 1.30 ns at slow (`signoff sim signoff/wakto.toml phases --corner
tt,slow,fast`, schematic, 2026-12-26 12:50).
