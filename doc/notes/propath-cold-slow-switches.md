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

## Fix so far
The operating point converges with a 10 Gohm shunt on every node in the phases and transfer decks. The
switches themselves are not mended: wider gates would add to the parasitics that already load Cs and
Ch (propath-parasitic-capacitance.md). Bootstrapped gates for the transfer and reset switches, which
hold Vgs near vdd whatever the channel voltage, are the likely remedy. Until then this crossing is
listed as open in the datasheet.
