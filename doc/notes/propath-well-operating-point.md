# Proportional-path decks: no operating point for two mismatch draws

## What failed
The fresh-clone `.ci/run` of 0d75a14 (2026-12-25 23:33, the switch wells on vcm) ended SIGNOFF
FAIL: mismatch samples 1 and 9 at tt gave no value in the spe bench (its zero-error deck,
propath_rest) and in the spur bench. ngspice found no operating point in those decks ("Transient op
failed, timestep too small"); every other row and sample was met, and the nominal decks converged.

## Cause
The PMOS that switch Cs now have their bulk on vcm, so the bias block's vcm node, which already
needed a hint in the settling deck with some draws, is tied through their junctions to vh and to
both plates of Cs, nodes that the open switches leave nearly floating at the operating point.

## Fix
The proportional path's block decks (benches/wakto/blocks.py, which the spe bench's zero-error deck,
the spur bench and the model bench use) set a nodeset of vdd/2 on vcm, vh and both plates of Cs.
Rerun by hand on the decks of that CI run (ngspice alone, 2026-12-26 00:44 to 00:47): a nodeset on
vcm alone let sample 1 converge but not sample 9; with all four nodes, the spe deck of sample 9 and
the spur decks of samples 1 and 9 converged.
