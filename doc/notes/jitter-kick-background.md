# Jitter: phase steps read from a tank that still settles

The first reader of the kick run fitted the crossings three cycles before each kick and three cycles
after its settling with one period and a jump. Eight kicks at 0.5, 1 and 2 % of the tank's charge
swing gave Gamma values that moved by up to 0.17 between sizes, falling as the kick grew, so the
error in the phase step did not scale with the charge. A run with kicks of 1e-6 of the swing read
steps of 3.4e-4 to 8.4e-4 rad, changing sign along the run (hand runs at tt, 27 C, 2026-12-24).

Cause: the period of the tank deck still grows by about 0.003 ps a cycle after its start (the bias
nodes and the swing settle), and the rising and falling zero crossings of the differential voltage
are not half a period apart. One period over both windows turns the drift into a jump, and a window
with one more rising than falling crossing turns the skew into one.

Fix: the reader fits every settled crossing of the run at once, with a slow background (Legendre terms
in the crossing count, four plus one for every eight kicks), an offset of the rising crossings and one
step at each kick. The residual falls from 11 fs to 4 fs a crossing, and the near-zero kicks read
0.3e-4 to 3.1e-4 rad, which is 0.2 to 1.6 % of the step of a 2 % kick at Gamma's peak. The bench
kicks at 2 % of q_max; the 1 % and 2 % runs then agree within 0.02 of Gamma's peak of about 1.
