# Divider: counter clock pulses lost after upsizing the prescaler output

The counter clocks on the rise of Q1, which stays high for exactly one input cycle (233 ps at
4.3 GHz). To sharpen the counter clock the prescaler's output inverter was raised from
2 um / 4 um to 3 um / 6 um and the counter's clock inverter from 3 um / 6 um to 4 um / 8 um,
with the 0.8 um / 1.6 um stage in front of them left as it was. At the slow corner at 4.3 GHz the
one-cycle pulse then reached the counter as a dip to 0.35 V, the counter's flops missed clocks,
mc stayed high and N = 32 counted 43. Raising the small stage as well (1.2 or 1.5 um) loaded o1,
the prescaler's dynamic output, and cost a cycle at 4.5 GHz.

Fix: the original sizes, whose taper (o1 -> 0.8/1.6 -> 2/4 -> 3/6 into about 45 fF of clock) keeps
the pulse full swing; the counter clock reaches 0 V at every corner up to 4.5 GHz slow.
