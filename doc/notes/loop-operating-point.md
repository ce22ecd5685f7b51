# Ten-cycle run: operating point did not converge

The first closed run of the ten-cycle deck at tt stopped before its first time point: gmin
stepping and source stepping both failed, and the transient fallback ended with "timestep too
small". The open-loop aim run of the same deck, which differs only in the reference's delay and
in pp_en coming from a tie cell instead of a buffered PWL source, had converged.

Cause: the whole deck holds dynamic and switched nodes (TSPC stages, the sampled capacitor's
plates, the fine bank's gates) that have no DC path while their switches are off, so the
operating point is near-singular and converges or not by chance.

Fix: every loop deck now carries `.options rshunt=1e10`, a 10 Gohm shunt on each node, as the
phases and transfer benches already did. Source stepping then converged on the same deck. The
shunt draws 60 pA at 0.6 V, far below any current in the loop.

At the fast corner the open-loop run at N = 31 failed the same way with the 10 Gohm shunt and
the nodeset on vcm. With a 1 Gohm shunt its operating point converged by dynamic gmin stepping,
so the ten-cycle decks use 1 Gohm (0.6 nA at 0.6 V: 24 uV a cycle on the 0.2 pF hold node).

In the fresh-clone CI run the closed ten-cycle run at tt, N = 31, failed its operating point with
the 1 Gohm shunt, while 3 Gohm and 100 Mohm both converged on the same deck. Since which shunt
converges is chance, the loop decks now try 1 Gohm, then 3 Gohm, then 100 Mohm, and retry only
when the log says the operating point could not be simulated (`ngspice.run_converging`). The
same run's tank bench at the fast corner passed its 30-minute limit with eight simulations and
the loop's four side by side on eight cores; the tank bench now has 60 minutes and the loop 90.
