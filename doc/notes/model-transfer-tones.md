# Model transfer: a limit cycle read as the loop's response

The first transfer sweep at 1 ps modulation read -2.1 dB at 5 MHz between -9.2 dB at 4 MHz and
-15.1 dB at 7 MHz (model, rough typical parameters, N = 32). The 3 ps and 10 ps sweeps were smooth there.

Cause: 5 MHz is fref/25. With the accumulator's fraction near a multiple of 1/25, the sigma-delta
and the bang-bang loop settle into a pattern that repeats every 25 cycles, and its phase at that
frequency is comparable to a 1 ps modulation. A sine fit at fm cannot tell the two apart.

Fix: each frequency is run twice with the modulation in opposite phase and H = (Y+ - Y-)/(X+ - X-),
which drops what does not follow the modulation's sign. That alone brought the point to -5.7 dB, since
the two runs' loops do not stay identical. The sweep's frequencies were also moved off fref over
small integers and half-integers (0.203 to 10.3 MHz, about 1.25 apart). The 1 ps sweep is then
smooth from +0.8 dB to -18 dB.
