# Divider bench: operating point, measures and the edge delay trace

- The transient operating point of the two dividers failed to converge (gmin and source stepping
  both failed, then "timestep too small"), at tt after small edits of the deck and at the fast
  process at 125 C and 1.14 V. The dynamic nodes of the TSPC flops and the self-biased input
  stages leave nearly floating nodes at DC. `.options rshunt=1e9` mended tt but not the hot fast
  case. Fix: the supplies ramp from 0 V to vdd in 0.5 ns, so the operating point is the trivial
  all-zero one and the run is a power-up, which the counter must survive anyway.
- With `.meas ... when` on fb, a divider that stopped toggling left failed measures that the
  ratio and duty rested on, and the run was void in place of failing. Fix: the edges are found by
  vector arithmetic on the waveforms; a missing edge gives a time of 1 s (or 0 s for the delay
  trace), which fails the rows. Only the source and supply are measured by `.meas`.
- The first-edge search `vecmin(te*m + 1 - m)` lost the low bits of te (about 3e-8 added to 1),
  so the found edge could sit a few 1e-17 s below its own crossing and was found again as the
  next edge. Fix: `te*m + (1 - m)` and a 1 ps guard in the next search.
- The first fb delay trace searched back one input period from the counter clock to the
  prescaler clock. At the slow corner that step takes 234 ps, more than a 4.3 GHz period, and the
  trace reported 0.45 ns in place of 0.68 ns. Fix: the trace stops at every stage (counter clock,
  prescaler output, prescaler clock, three input stages), each within a window longer than the
  stage's delay and shorter than its node's period.
