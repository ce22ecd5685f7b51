# Oscillator: the starting imbalance set a coil current of 120 mA

The first tank decks held tankp and tankn 0.3 V above and below 0.6 V with `.ic`. Without `uic`
ngspice solves the operating point with those voltages, and the coil, a 5 ohm path at DC,
then carries 0.6 V / 5 ohm = 120 mA. That stores about a hundred times the energy of the steady
swing, so every run started at a swing of well over 1 V that decayed over several nanoseconds, and
at the fast corner the period was still moving by 0.05 ps a cycle after 30 cycles.

Fix: the imbalance is +-40 mV about 0.65 V. The coil then starts with 16 mA, which holds about
the energy of a 0.8 V differential swing, and the tank starts close to its final amplitude. At tt
the frequency over cycles 6..16 now agrees with cycles 20..30 within 0.04 %, and a fine step
within 0.01 MHz. Any deck that starts the tank from `.ic` must keep the imbalance small for the
same reason.
