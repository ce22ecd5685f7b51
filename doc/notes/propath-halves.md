# Proportional path with two sampling capacitors in turn: built, run whole, not in the cells

## What was built
The cell of commits c9c7161 and 6dc93e7, which stand in main's history (`git show
6dc93e7:cells/propath.spice`), has two sampling halves, Cs_a and Cs_b, that take turns a reference cycle each, so that one is
reset plate to plate for about 7.5 ns while the other samples and transfers (R25, R26). A kit
flip-flop clocked by ref raises a frame f that an rppd-cmim RC into a Schmitt trigger clears W
later; refd, an RC and Schmitt delay of f's rise, ends the pulse window, and two gap cells give
refd2 and refd3. A toggle clocked by the fall of f, with a gap-cell copy that must agree, selects
the half, so no term of any phase changes at the reference edge (R27). The schematic carries the
wire loads that the first drawing measured (clock trunks 60 to 90 fF, driver inputs 30 to 45 fF,
each driver's inner nodes 25 fF, Cs plates 30 fF, vh 17 fF). With a complete reset the pump became
ten units (200 uA) to keep the bandwidth near 2 MHz, and the bias block's vcm divider 3 kohm a side,
so that the block decks lead with eight zero-error cycles in place of sixteen. Those commits also
hold the phases bench at 40, 50 and 60 % with phiP's lead and a one-phiP figure, the transfer
bench's remnant, the transfer_duty bench, the planted toggle fault and their rows.

## What it measured (schematic)
The fresh-clone `.ci/run` of 113856f (2026-12-26, spec check from 14:15 for 6473 s):
- phases at every corner and duty: phiT at least 1.48 ns (fast), phiP's lead at least 1.29 ns
  (slow), least gap 0.28 ns (fast), one pump phase across each edge; at the four crossings (hand
  runs, doc/notes/propath-halves-bottom-gap.md for the gap's fix) phiT at least 1.29 ns
  (ss_passive_bcs) and the lead at least 0.87 ns (slow_cold);
- hold pole 0.33 to 0.39 at every corner, -40 C and 125 C (0.52 / 0.56 at slow, -40 C with the
  single capacitor); transfer_duty within 0.02 % of 50 %;
- bandwidth 1.65 to 2.24 MHz, peaking at most 0.95 dB, jitter 0.478 ps (estimate), static phase
  error -1.33 to -0.42 ps and -4.83 to +1.77 ps over ten samples, lock residual at most 4.39 ps,
  model_agreement at most 5.0 % (10.9 % on the cells), tencycle_model at most 17.5 %, open drift
  within -0.15 to +0.42 ps, power 7.38 mW at tt;
- the remnant row missed (0.71 to 2.88 %, doc/notes/propath-remnant.md), and the spur bench gave
  no value, as its window ended on the record's last point (mended in 6dc93e7, not rerun whole).

## Why it is not in the cells
The cell holds 344 MOS against the single capacitor's 178, and every deck that holds it pays: the
settling runs took about 30 CPU-minutes each, the loop benches 108 to 120 CPU-minutes a corner
against 72 to 83, and the spe bench 168 CPU-minutes with its samples against 116 (the fresh-clone
run of 058b7ce), the model bench 28 a corner. The spec check took 108 minutes on the idle machine, with the faults still to run and
the spur bench's 23 runs cut short by its error, so a whole `.ci/run` would have reached CI's
120-minute bound. The cells therefore keep the single capacitor with the falling-edge timing
(R15 and propath_rising_edge stay listed), and the two-half cell waits for a cheaper clock
generator: the two kit flip-flops are 68 of its MOS, the nine complementary drivers 108.

A second build with lighter phase gates and drivers and one bottom-plate phase for both halves
(279 MOS, commit 07861b0) met the same rows and cost the loop bench as much; it is not in the cells
either (doc/notes/propath-halves-clock.md).
