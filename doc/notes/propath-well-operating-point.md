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
the spur bench and the model bench use) set a nodeset of vdd/2 on vcm, vh and both plates of Cs,
and a deck whose operating point fails is run again with the node shunt at 3 Gohm and then 1 Gohm
in place of 10 Gohm, as the settling and ten-cycle decks already do.

Which hint converges is a matter of the draw. By hand on the decks of the run of 0d75a14 (ngspice
alone, 2026-12-26 00:44 to 00:47), a nodeset on vcm alone let sample 1 converge but not sample 9,
and with all four nodes the spe deck of sample 9 and the spur decks of samples 1 and 9 converged.
The fresh-clone `.ci/run` of 1441ae3 (the four nodes, 10 Gohm) then failed on the spe decks of
samples 1 and 10 (stopped at 01:46 once they had failed). Those two decks converged with the shunt
at 3 Gohm and at 1 Gohm (by hand, 01:44).
