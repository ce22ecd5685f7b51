# blocks: the hold node carries the varactor's ripple at twice the tank frequency

## What failed
The first proportional-path deck of the block measurement read vh at one instant, 0.5 ns before
each reference edge. With the varactor on vh and the tank's swing on its gates, every read sat about
30 to 44 mV above vcm even with zero-error pulses, and the fitted zero-error step came out at 26 mV
(tt, 27 C), ten times the transfer bench's 2.4 mV.

## Cause
The varactor's two halves see opposite halves of the swing, so their charge into vh cancels at the
tank frequency but not at twice it: vh rides a ripple of about +-40 mV at 8 GHz. A reference period
holds exactly 32 tank periods in the deck, so every read fell on the same phase of the ripple and
carried the same error.

## Fix
`blocks.cycle_readings` takes the mean of vh over two tank periods (0.5 ns, centred 0.5 ns before
the edge), while the hold node is isolated. A sine riding on the reads averages to zero there (unit
test). The 5 ps and 10 ps maximum steps gave the same slopes within 0.4 % and poles within 0.002
(tt, 27 C, hand runs of the deck through a scratch signoff bench on 2026-12-22, schematic), so the
deck runs at 10 ps.

The ripple itself is real: the oscillator's varactor modulates vh at 2f in the loop as well. It
does not reach the model, whose vh is the cycle's mean.
