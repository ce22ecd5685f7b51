# Static-phase-error bench: operating point failed under mismatch

Two of the ten mismatch samples of the spe bench at tt stopped before their first time point:
gmin and source stepping failed and ngspice reported trouble with node vcm. The same deck
converged at tt without mismatch and on the other eight samples, with the 10 Gohm node shunt in
place.

Cause: the bias block's vcm is an rppd divider with 4 pF of decap behind a constant-gm core with
its own start-up path; with some mismatch draws the Newton iteration from all nodes at zero did
not find the start-up branch's solution.

Fix: every loop deck gives `.nodeset v(vcm)` at half the supply. On the failing sample the
operating point then converged by dynamic gmin stepping in 3 s.

The nodeset was not enough once the settling run also set vh and both plates of Cs to vcm by
.ic: in the next sign-off run five of the ten samples failed the same way. With the 1 Gohm node
shunt that the ten-cycle run already used, the operating points of all five converged (dynamic
gmin or source stepping), so the settling run uses 1 Gohm too.
