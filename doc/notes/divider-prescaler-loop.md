# Divider: prescaler divide-by-3 loop too slow at the slow corner

At the slow corner (ss, 1.14 V, 125 C) an FO4 inverter takes 66 ps, so half a 4.3 GHz period is
under two FO4 delays. The first prescaler put the mc gating into flop 1's first stage as a
clocked pmos in series with two data pmos (ck, /Q2, /mc). With a clean clock the flop divided by
2 up to 5 GHz but divided by 3 only to 4.0 GHz, and at 4.3 GHz it gave 4 cycles in place of 3.

Moving mc into flop 2's output stage (a NAND there) shortened the stacks but made mc late by half
a period, and the divide-by-3 loop still stopped at 4.4 GHz.

Fix, in two parts. The mc branch of flop 1's first stage has no clock device. It conducts only
while Q2 and mc are both high, which is only in the state where a1 must be high anyway, and it
turns off before a1 has to fall. Second, o1 and o2 drive the pmos next to the rail and the clock
pmos sits next to a1. With the data device on a1, a1's rise coupled through its drain into o1,
which floats low while the clock is low, and lifted it by 0.4 V; that slowed the next precharge
and the divide-by-2 loop failed first (at 4.5 GHz the prescaler divided by 3 with mc low, and the
bench read ratio errors of 8 to 12). With the
swap the prescaler alone divides by 3 up to 4.6 GHz with a clean clock, and the whole divider
holds its count up to 4.5 GHz at the slow corner (see divider-speed.md).

A keeper on o1 (a weak inverter back from q1, 0.3 um, L = 0.3 or 0.5 um) was also tried and made
both loops slower; it is not used.
