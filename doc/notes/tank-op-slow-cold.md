# Tank bench: no operating point at ss, 1.14 V, -40 C

## What failed
At the crossing slow_cold the tank bench stopped on its deck of band 4 at fine code 255: "Transient
op failed, timestep too small ... trouble with node vh", after gmin and source stepping failed
(`signoff sim benches/crossings.toml tank --corner slow_cold`, commit 08de764, and again on
ea87f3d on 2026-12-23). The other decks there converged.

## Cause
The deck starts the tank from an imbalance (`.ic` on tankp and tankn) with no DC path on several
switched and dynamic nodes; at the slow, cold and low-supply crossing Newton's method finds no
operating point from those levels. The same deck with a node shunt of 1, 3 or 0.1 Gohm converges
(hand runs of that deck, 2026-12-23).

## Fix
`tank.simulate` retries a deck whose operating point fails with a node shunt of 1, 3 and then
0.1 Gohm, none first, so the sign-off corners run as before (f59928c). The bench at slow_cold then
finished with only that deck on 1 Gohm and every tank row met (doc/crossings.md). The model
bench's oscillator decks (`blocks.oscillator_run`) now have the same retry; they have not
been run at that crossing with it.
