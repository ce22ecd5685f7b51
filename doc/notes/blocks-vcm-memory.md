# blocks: the vcm node keeps part of each reset and hands it back

## What failed
In the block measurement's proportional-path deck the fitted hold pole and zero-error step moved
with where the fit started (pole 0.53 from the first pulsed cycle, 0.49 from the fourth, tt, 27 C), and at
125 C vh started 28 mV above vcm and crept down over ten cycles with pulses in every one.

## Cause
The bias block's vcm node (an rppd divider with 4 pF of cmim) is not stiff at the loop's rates.
After the switching starts it settles by -5 mV (27 C) to +14 mV (125 C) with a time constant of
about 40 ns. Each phiR also returns part of Cs's charge into it: the node moves about 1.6 mV per
100 ps of error and gives it back over about five cycles, so vh, which resets towards the node, has
a slow mode besides the hold pole.

## Fix
The deck now runs 16 zero-error cycles before the first case, and vh is read from the bias block's
level at rest (as the oscillator sees it), so the slow mode is folded into the fitted pole and step
(pole 0.50, step 0.173/0.184 mV/ps at tt, 27 C, against 0.44 and 0.159/0.170 mV/ps read from the
moving node). The node's range over the fitted cycles is printed (2.2 mV at tt). All figures are
from `blocks.measure` and its proportional-path decks at tt, run by hand through a scratch signoff
bench on 2026-12-22 (schematic). A stiffer vcm (a
buffer, or more decap) would remove the slow mode from the loop; that is open.
