# Proportional path: the two halves' clock generator made lighter

## Cause
The first cell with two sampling halves (commits c9c7161 and 6dc93e7) held 344 MOS against the
single capacitor's 178: two kit flip-flops (sg13g2_dfrbp_1, 34 MOS each) for the frame and the
toggle, six three-input ANDs (8 MOS each) for the phases and nine complementary drivers of 12 MOS.
Every deck that holds the cell paid for it, and its spec check took 6473 s on the idle machine
(doc/notes/propath-halves.md, doc/notes/ci-time.md).

## Fix
The cell keeps its windows and its order of events, and its clock generator now holds 219 MOS
(counted by expanding every kit cell of cells/propath.spice):
- the frame is a NAND latch, set by a short low pulse pn (ref and its inverted RC copy, about 0.3 ns)
  and cleared by the RC and Schmitt trigger as before; its other output fb is f's complement and
  drives the RC's discharge NMOS;
- the toggle is a master-slave pair of static latches with pass gates and clocked feedback
  inverters on f and fb (16 MOS), and one gap-cell copy ud with an AND and a NOR gives the two
  selections;
- each phase is one kit NAND of a selection and a window, which enters its driver with the two
  outputs swapped;
- one bottom-plate phase serves both halves: the half in reset has its plates shorted and touches
  neither pout nor vh, so its bottom plate may float with the other's;
- the drivers of the pump, reset, bottom-plate and dump switches lose the cross-coupled pair; the
  transfer drivers keep it, since their edges reach vh.

## What failed on the way, and its fix
- Single-strength NANDs (sg13g2_nand2_1 and nand3_1) for the phases, each driving its wire, a
  driver's input stage and the pass-gate node behind it (about 80 fF), took 0.6 ns at slow: the
  transfer opened 4.1 ns after the edge, past the phases bench's search window of 4 ns, and phiT
  at fast fell to 1.20 ns, as a three-high NMOS stack opened it slowly and a PMOS closed it fast
  (hand runs at slow and fast, 2026-12-26 18:30 to 18:36). Fix: double-strength NAND2s, the transfer
  window w3 = f and refd3 in one AND as before, and the bench finds the edge before each transfer
  within a whole period. phiT at fast is then 1.38 ns.
- A pump window x = not (f and refd2) rises at W, while the half that has just transferred stays
  selected until the toggle flips about 0.3 ns (fast) to 0.6 ns (slow) later: its pump NAND then
  pulsed low for 0.24 ns at slow at each W (hand run at slow, 60 % duty, 18:40), onto the
  capacitor that had just left vh. The driver filtered it there, but nothing holds that at every
  corner. Fix: x = not refd2, which falls about a gap after W (1.2 ns at slow), when the toggle has
  deselected the old half; the next half waits a gap after the toggle anyway. The lead at slow went
  from 1.05 to 0.96 ns with it, and to 1.00 ns with a 4 um refill PMOS on refd's RC.
- The toggle clocked by the frame's rise (the planted case tests/faults/toggle_on_reference_edge.patch,
  now f and fb swapped on all of the toggle's clocked devices) left one_phip at 1 at every corner:
  the selection changes 0.6 to 1.1 ns after the edge, after refd, so the three reads of the figure
  (0.4 ns before the edge, at it, just before refd) all saw the old half. The phiP lead and the
  gap rows failed, but the figure that the planted case is for did not. The half must still be on
  the pump when its bottom plate opens at refd and until refd2 closes the pump phase, so the
  figure now reads a fourth time, just before refd2; it then gives 0 at every corner and duty under
  the planted case, and 1 on the cell (phases bench, tt, slow and fast, 2026-12-26 18:57).
- The transfer bench read vh - vcm 0.5 ns before each edge. At slow and -40 C each reset now starts
  about 0.3 ns before that read (frame 4.86 ns), and the reset's start kicks vcm by about a
  millivolt in proportion to what the half held, so the remnant read 7.6 % and -4.4 % and the hold
  pole 0.346 and 0.408. The same reads of vh itself gave 1.7 % and 2.2 % and 0.388 and 0.412, and
  moving the read within the cycle moved the figures of vh itself by at most 0.25 points against up to 9 for vh - vcm (hand
  runs of copies of the deck, old and new cell, 18:50). vh is what the varactor sees, so the
  transfer and transfer_duty benches now read vh as it stands (doc/notes/propath-remnant.md).
