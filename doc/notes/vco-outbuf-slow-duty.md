# Output buffer: 76 % duty at the slow corner

The first buffer (self-biased stage of 2/4 um, then 4/8 um and 8/16 um inverters) gave 51 % duty
at tt and 76 % at the slow corner. There the first stage had a gain near one at 4 GHz, the second
stage swung only 0.13..0.92 V, and its mean sat 70 mV below the last stage's trip point, so the
output never fell below 0.48 V.

Fix: every stage is twice as wide (4/8, 8/16, 16/32 um) and the coupling capacitor is 96 fF, so
the first stage sees more of the tank swing. The tankn replica keeps the first stage and models
the second stage's input with gate capacitors that draw no current. Duty is 52 % at the slow
corner and 50 % at tt, at 1.9 mW (tt).
