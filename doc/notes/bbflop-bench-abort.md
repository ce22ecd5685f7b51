# Bang-bang flop bench: transient abort at a falling edge

With a largest step of 2 ps the bbflop bench stopped at 22 ns at tt with "Timestep too small ...
trouble with node vss#branch". At that instant ref falls and fb falls 5 ps later, so the mutex
drops one request while the other is still high. The same deck with that cycle's skew moved to
6 ps, or with a largest step of 3 ps, runs to the end, so the abort is a numerical event in the
solver and not a circuit fault. Writing the reference as a piecewise-linear source in place of a
pulse did not change it.

Fix: the bench runs with a largest step of 3 ps. The balance search, which does not cross that
instant, made the same ten decisions with steps of 2 ps and 3 ps (a threshold of 0.07 ps at tt). If the abort returns at another corner or
sample, the first thing to try is another step, never a change to the circuit.
