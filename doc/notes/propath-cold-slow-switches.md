# propath: mid-rail switches at the slow corner taken to -40 C

## What was seen
The phases bench at ss, 1.14 V and -40 C (a crossing that the specification's ranges allow, outside
the sign-off corners) first stopped at the operating point, and after that was mended it met both
rows (phiT 1.38 ns, smallest gap 0.66 ns). The hold node, however, started 55 mV below vcm and closed
only about a third of its error each cycle (-55, -35, -22, -13, -7 mV), where a = 1/3 should close two
thirds, and the reset left about 70 % of the previous sample on Cs.

## Cause
Every switch works at vcm = 0.57 V there. With body effect and the cold thresholds neither device of a
transmission gate has much overdrive: a 1 um NMOS with a 1 um PMOS is 72 kohm, against 12 kohm at
the slow corner (125 C) and 7 kohm at tt. The reset pair (16 um with 24 um, top and bottom in series
with the 0.33 pF of Cs) then has a time constant of about 2.6 ns in a 0.87 ns phiR, and the transfer
pair about 2 ns in a 1.38 ns phiT.

## Fix
The operating point converges with a 10 Gohm shunt on every node in the phases and transfer decks.

Every PMOS that switches Cs (the phiT pair and its two dummies, the phiR pair and the three
bottom-plate switches) now sits in an n-well tied to vcm in place of vdd. At mid-rail its source
then sits at its well's level, so it has no body effect, and at ss, 1.14 V, -40 C its threshold
no longer leaves it nearly off. The pump-side switch, the dump switch and the hold switch keep their
wells on vdd, since pout swings far from vcm on a large error and would forward-bias a drain in a
well at vcm. Then the reset was the larger part of what was left, so the phiR pairs (top and bottom
plate) are twice as wide (32 um NMOS with 48 um PMOS).

Transfer bench at ss, 1.14 V, -40 C (`signoff sim benches/crossings.toml transfer --corner
slow_cold`, schematic, 2026-12-25 22:44 to 23:00), hold pole for +100 / -100 ps:

| cell | hold pole | vh step at +100 / -100 ps (mV) |
|---|---|---|
| main (wells on vdd) | 0.89 / 0.97 | 14.1 / -14.4 |
| wells at vcm | 0.66 / 0.71 | 15.6 / -16.4 |
| wells at vcm, phiR pairs 1.5 times as wide | 0.57 / 0.62 | 15.4 / -16.1 |
| wells at vcm, phiT pair and dummies 1.5 times as wide | 0.65 / 0.69 | 15.4 / -16.3 |
| wells at vcm, phiR pairs twice as wide (kept) | 0.52 / 0.56 | 15.2 / -15.7 |
| as kept, with a driver of twice the strength for phiR | 0.54 / 0.58 | 15.2 / -15.8 |

The stronger driver loads the ring and takes 0.1 ns off phiR. The kept cell at every corner at both
ends of the range (`signoff sim signoff/wakto.toml transfer --corner tt,slow,fast --at
temp=-40,125`, 23:08), the new row hold_pole at most 0.6:

| corner | -40 C | 125 C | vh step at +100 / -100 ps, -40 C (mV) |
|---|---|---|---|
| tt | 0.34 / 0.37 | 0.33 / 0.36 | 20.3 / -17.6 |
| slow | 0.52 / 0.56 | 0.34 / 0.37 | 15.2 / -15.7 |
| fast | 0.34 / 0.37 | 0.34 / 0.37 | 24.7 / -19.7 |

At the corners' own temperatures the step fell by 3 to 5 %: fast at -40 C 24.7 / -19.7 mV and slow
at 125 C 16.4 / -17.2 mV, against 25.7 / -20.3 and 17.1 / -18.0 mV before. The phases rows are
unchanged to 0.03 ns (`signoff sim signoff/wakto.toml phases --corner tt,slow,fast`, 23:07). The phases bench's level of vh with no pump pulse at all, 5.5
cycles after enable, rose from 1.2 to 7.7 mV at tt: the doubled phiR pairs alone give 6.8 mV
(wells on vdd), the wells alone 1.3 mV. The transfer bench's zero-error step, with the detector's
pulses on both sides as in lock, stays at 2.4 mV at tt.

Two gap-delay cells were also tried in the phases bench at fast and at ss, 1.14 V, -40 C, to take
time from the gaps at the cold end for phiR: a driver of two or four times the strength with twice
the rppd. Every gap grew at both ends (the smallest at fast 0.16 ns against the 0.25 ns row), since
the gap delay is the rppd and cmim already, not the driver, so the cells keep their gap delays.
