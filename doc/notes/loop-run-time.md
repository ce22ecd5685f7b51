# Settling run time

A 42 ns piece of the settling run (refbuf, pfd, bbflop, propath and bias as transistors, about
220 PSP devices, with the phase-domain oscillator and the controller in d_cosim) took 21 s at
tt: 2800 time points, 9700 Newton iterations, of which 18 s was device evaluation. Raising the
largest time step from 20 ps to 100 ps saved 10 %, since the steps are set by the edges of ref,
the delayed reference, the three phases, fb and the detector pulses, about 300 points a cycle.

So the settling run is held to 150 reference cycles, long enough to settle from 0.2 ns and keep
the last 100 cycles for the residual, and the static-phase-error bench takes the oscillator's
gains from four tank runs in one band instead of a band search.
