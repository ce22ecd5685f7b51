# Settling run: lock flag did not set in 150 cycles

With the whole controller in the settling run (TRACK from preset codes, 64-cycle acquisition and
8-cycle lock windows written through the register port), the run at tt, N = 32, settled from the
0.2 ns step within about 30 cycles and held a residual of 5.3 ps over its last 100 of 150 cycles,
but the lock flag never set.

Cause: lock needs four windows in a row that each hold both bang-bang signs. After acquisition
the integral path steps 3 LSB a cycle (0.34 kHz), and the proportional path holds about 36 kHz
a ps of error, so the balance point moves by 1 ps in about 100 cycles. In a noiseless run only
the dither moves the error across the flop's threshold, and after acquisition the sign stayed
early for up to 27 cycles in a row. Windows of 8 cycles seldom saw both signs.

Fix: the settling run writes the product's 32-cycle window and keeps the 64-cycle acquisition,
which the static offset needs to settle. Lock can then set at the earliest 64 + 4 x 32 cycles
after TRACK begins, so the run is 250 cycles long, one window more than that. At tt both ratios
locked at reference edge 194, the earliest possible, with no loss-of-lock flag. The 250-cycle
run took 19.4 minutes at tt on a shared machine, about 7 minutes more than 150 cycles would.
