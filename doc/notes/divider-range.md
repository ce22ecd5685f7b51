# Divider: miscounts inside the oscillator's range

The oscillator reached 4.555 GHz at the slow corner (4.456 at tt, 4.336 at fast), while the
divider's N = 31 setting counted 32 from 4.45 GHz at the slow corner. The controller can command
any band and fine code, so a band search or preset at the top of the range counted wrong.

## Cause

Two paths run out of time near 4.5 GHz at the slow corner (ss, 1.14 V, 125 C). Figures from a
hand-run copy of the divider bench that writes the waveforms (schematic, 4.5 GHz, 2026-12-22):

- The swallow control. From the input clock edge that raises Q1, mc must leave the counter and
  settle a1 of flop 1 within two input cycles (444 ps). The path took 486 ps: clock to o1 falling
  43 ps, the prescaler's two output inverters 130 ps, the counter's clock inverter 80 ps, the mc
  flop 176 ps and the prescaler's mc inverter 56 ps, then a1 itself. mc leaves a swallow too
  late and N = 31 counts 32.
- The counter clock. Q1 is low for one input cycle in a divide-by-2 cycle, less the slow rise of
  o1 (two stages after the clock edge against one for its fall): 177 ps at 4.5 GHz. Through the
  three inverters into the ring's 45 fF that pulse dips the counter clock only to 0.2 V; at
  4.7 GHz the ring misses clocks and counts 45 to 47.

## Fix

The oscillator's range was narrowed to what the corners need: coarse units of 12 fF in place of
24 fF and a fixed capacitor of 155 fF in place of 57 fF (oscillator.md). fmax is now 4.215,
4.271 and 4.137 GHz (tt, slow, fast) with fmin 3.661, 3.685 and 3.611 GHz, so the divider must
count right up to 1.05 x 4.271 = 4.485 GHz. The fine and varactor gains stayed (Kf 0.85 MHz and
Kvp 104.5 MHz/V at tt). The range cannot shrink further: the fast corner's fmax lies 134 MHz
below the slow corner's, and it keeps only 97 MHz above 4.04 GHz.

The divider itself was not made faster: it holds its count to 4.40 GHz at the slow corner and
fails at 4.45 GHz, about 2 % short of 4.485 GHz. This is open (divider.md).

## The same race at the bottom of the range

The runs of the new frequency list found the slow corner miscounting below 4.0 GHz as well
(3.6 to 3.8 GHz, divider.md). A hand run at 3.6 GHz shows why: mc rose about 440 ps after the
clock edge that raised Q1, and a1 was still rising through 0.67 V at the edge that samples it,
two input cycles (556 ps) after that edge; flop 1 half-switched, o1 and o2 stopped at mid-rail
and the prescaler gave cycles of 0.76, 1.02 and 1.12 input periods. At the slow corner the mc
path is about two input periods long across the whole range, so it lands on the sampling edge
somewhere. Where it lands after the edge for both of mc's edges (4.0 to 4.4 GHz) each swallow
comes one prescaler cycle late and the count is still right, since the swallows stay inside
fb's high time; where the rise of mc lands before the edge and its fall after it (4.45 GHz and
up) the swallow lasts two cycles. A delay that keeps the path one cycle late at every corner
cannot exist: it would have to exceed two periods at 3.6 GHz at the fast corner and stay under
four at 4.5 GHz at the slow corner, where the same gates are about 1.8 times slower. The fix
must make mc land in one known cycle at every corner: a path well under two periods, or mc
registered at the prescaler by an edge-triggered flop, as tried above, once the counter clock
can bear the tap.

## Tried and not used

All at the slow corner, 4.5 GHz, hand-run decks as above:

- out as Q1 through one 1 um / 2 um inverter on o1, clocking the mc flop directly: o1 could not
  drive it, out swung only from 0.31 to 1.15 V and the counter stopped.
- mc registered once more inside the prescaler by a TSPC flop at the rise of Q1, clocked from
  q1x, from its own inverter on o1, from q1, or from an inverter on out. The local path then has
  room, but every one of those taps slowed the chain that clocks the counter, whose one-cycle
  pulse no longer reached the ring: counts of 36 to 77, or no fb at all.
- A wider mc flop (1.5 um stack, 2 um output) and a 1 um / 2 um mc inverter: 15 to 35 ps faster;
  N = 31 then missed a swallow at 4.40 GHz and N = 32 counted 31 at 4.5 GHz.
- A separate light clock inverter for the mc flop and a tapered ring clock in the counter: the
  extra load on out cost what the light clock saved.
- A wider o1 stage (3 um pull-up, 2 um pull-down): the floating low level of o1 rose to 0.45 V
  and the count failed.

The limit is o1, the third stage of flop 1, which carries the flop's own feedback (4 um of
precharge gate) as well as every output. A duplicate third stage on b1 and ck that drives only
the counter chain and an mc register would decouple them; a 4/5 prescaler would double the time
for mc. Neither has been tried.
