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
fails at 4.45 GHz, about 2 % short of 4.485 GHz. This is open (divider.md; attempt 2 below).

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
for mc. The first was tried next (attempt 2); the second has not been tried.

## Attempt 2: mc registered inside the prescaler

Idea: register the counter's mc once more in tspc23, at a fixed phase of the prescaler cycle that
mc always precedes, so that each swallow comes exactly one prescaler cycle late at every corner.
The counter's mc arrives 0.9 input periods (fast, 3.6 GHz) to 2.4 periods (slow, 4.5 GHz) after
the rise of Q1 that made it, so the register must clock later than 2.4 periods and still leave
flop 1 settled two periods into the next prescaler cycle. Hand-run 24 ns copies of the divider
bench at the slow corner (schematic, 2026-12-22), 4.5 GHz unless stated; counts are N = 31 / 32:

| register clock and output | result | cause |
|---|---|---|
| duplicate third stage od (2 um / 1.5 um) on b1 and ck, driving the counter chain and, through an inverter, a register at the rise of Q1 | 3.6, 3.8 GHz right; 4.5 GHz no fb | b1's extra gate slowed flop 1: o1 cycles of 1.0 to 1.2 input periods |
| od halved (1 um / 0.8 um) | no fb | od's slow rise: the counter clock dipped only to 0.42 V |
| counter chain back on o1, od only for the register | no fb | b1's load still narrowed the counter clock's pulse: it clocked once in 8 input cycles |
| copy of b1 and o1 taken from a1 (1 um gate) | 3.6, 3.8 GHz right; 4.5 GHz wrong | a1 rose later, o1's floating low rose to 0.4..0.55 V and flop 1 held Q1 for two cycles |
| register clocked by the rise of o2 (the fall of Q2, two periods after Q1 rises) | 3.6, 4.0 GHz right; 4.5 GHz 34 / 36 | 3 um of clock gate on o2: flop 2 half-switched, o2 stuck at 0.64..0.71 V |
| o2 through two small inverters to the register, the first of equal widths | 3.6, 4.4 GHz right; 4.5 GHz 33 / 33 | mc fell 530 ps (2.4 periods) after the edge, as o2 rose; the register missed it |
| as above, the register's last stage as mcb, two more clock inverters | 3.6 to 4.3 GHz right, 4.5 GHz 31 / 33 | o2 fell only to 0.35..0.5 V after a divide-by-3 cycle, under the equal-width inverter's trip point, so the register missed that clock |
| as above with a wider register | 4.5 GHz 31 / 33 | as above |
| four more clock inverters | 4.5 GHz 32 / 32 | mcb, floating while the clock is low, was pulled down 0.5 V by flop 1 and rose in 300 ps |
| two more clock inverters, the first with a high trip point (0.5 um / 1.5 um) | 4.5 GHz 31 / 32 | see below |

## Last candidate, not adopted

tspc23 registered mc at the fall of Q2: o2 drove one small high-trip inverter and three more
(about 120 ps at the slow corner), which clocked a TSPC register whose inverting last stage was
mcb itself (the static mc inverter removed); 15 MOS devices more, counter and input stage
unchanged, so the tank's load was the same. The clock tapped o2 with 2 um of gate, not o1, b1
or a1, whose every tap failed above. Runs (schematic, 2026-12-22, three decks at a time):

    signoff sim signoff/wakto.toml divider -j 3 --corner slow --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9
    signoff sim signoff/wakto.toml divider -j 3 --corner tt,fast --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9

| corner | 3.6 | 3.7 | 3.8 | 4.0 | 4.3 | 4.5 GHz | duty (%) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| slow | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.38..50.03 | 1.42..1.63 |
| tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.42..50.03 | 1.68..2.07 |
| fast | no fb / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.41..50.02 | 1.98..2.46 |

(ratio_error, N = 32 / N = 31; 3.9 and 8.2 minutes.) The slow corner's faults at both ends
were gone, but at the fast corner and 3.6 GHz the N = 32 divider gave no fb edge in the bench's
56 ns. A 40 ns hand-run copy of that deck counted 32 from the second fb period, so the fault
depends on the start-up or the time step and its cause was not found. Power rose about 0.1 mW at
slow and tt (1.31..1.47 mW at slow before). The cells were left as they were; the candidate
needs the fast corner's start-up at 3.6 GHz explained (the register has no reset and its mcb
floats while its clock is low) before it can be adopted.

## Attempt 3: the same candidate, and why the fast corner gave no fb

The candidate above was rebuilt as commit b749983 (tspc23 only, 15 MOS devices more; the sizes
after the first clock inverter were not recorded before and were chosen anew): o2 drives
a 0.5 um / 1.5 um inverter (high trip point), then 0.5 / 1, 0.5 / 1 and 1 / 2 um inverters to
the register clock rck; a TSPC register (stage 1: 1 um p, 1 um p, 0.6 um n; stage 2: 0.8 um p,
1.2 um n stack; stage 3: 1.5 um p, 1.2 um n stack) samples mc at the rise of rck and its third
stage is mcb, which drives the 2 um p and 1.5 um n of flop 1's mc branch. Input stage, counter
and counter clock chain unchanged. Runs (schematic, 2026-12-22, cells as b749983, two decks at
a time; 3.9, 4.1 and 4.4 minutes):

    signoff sim signoff/wakto.toml divider -j 2 --corner slow --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9
    signoff sim signoff/wakto.toml divider -j 2 --corner tt --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9
    signoff sim signoff/wakto.toml divider -j 2 --corner fast --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9

| corner | 3.6 | 3.7 | 3.8 | 4.0 | 4.3 | 4.5 GHz | duty (%) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| slow | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.39..50.03 | 1.43..1.65 |
| tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.42..50.03 | 1.69..2.09 |
| fast | no fb / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.41..50.02 | 1.99..2.47 |

(ratio_error, N = 32 / N = 31; duty is 50.0 % for N = 32 and 48.4 % for N = 31 wherever fb
was found; power of one divider over the list; the cells in use draw 0.1 to 0.15 mW less.)
These agree with the earlier runs of the candidate within 0.02 mW, fault included.

### Cause of the "no fb" at the fast corner: the bench's window, not the divider

A copy of the bench's fast 3.6 GHz deck that writes the waveforms (schematic, 2026-12-22, ff,
1.26 V, -40 C, 56 ns) counts right from the first whole fb period for both dividers: rising fb edges
of N = 32 at 4.01, 12.89, 21.78, 30.67, 39.56 and 48.45 ns, 32.00 input cycles apart each, and
N = 31 31.00 cycles apart. The bench measures four periods from the first five rising edges
after 14 ns, all before its stop at 56 ns, so it finds them only where the first edge after
14 ns falls before 56 ns - 4 Tfb. Here that edge came at 21.78 ns against a bound of 20.44 ns;
the fifth edge fell at 57.34 ns. The same deck run to 60 ns gives ratio_error 0 / 0, duty
50.02 / 48.41 % and 1.99 / 2.02 mW. The mc register was not in an undefined state: mcb stood
at 1.23 V or more when high and at -0.09 V or less when low before every edge of flop 1 that
reads it.

The phase of fb against the supply ramp comes from the power-up state of the unreset flops, so
any divider lands at some point of its period. The window holds every phase only where
14 ns + 5 Tfb <= 56 ns, that is Tfb <= 8.4 ns: N = 32 from 3.81 GHz and N = 31 from 3.69 GHz.
At 3.6 GHz (both settings), at 3.7 GHz for N = 32 and barely at 3.8 GHz for N = 32, a right
count can read as "no fb". Two more copies of the deck (schematic, 2026-12-22) with the cells
in use show the same:

- fast, 3.6 GHz: the cells in use came up with their first edge after 14 ns at 16.51 ns, so the
  bench found five edges; the candidate merely came up 5.3 ns later in its period.
- ss, 1.14 V, -40 C, 3.6 GHz (the "no fb" of N = 31 among the crossings in divider.md): N = 31
  counted 31.00 input cycles in every period from 5.15 ns; its first edge after 14 ns came at
  22.37 ns against a bound of 21.56 ns. That entry is this window, not a miscount.

The bench needs a stop of at least 14 ns + 5 x 8.89 ns = 58.4 ns (60 ns leaves margin) before
the candidate can be judged at 3.6 GHz. The bench is not the divider's cell, so the candidate
was not adopted and the cells are back as they were (commit a86d41a).

### Margins of the candidate at the slow corner, 4.5 GHz

A copy of the bench's slow 4.5 GHz deck with the waveforms (schematic, 2026-12-22): o2's rise
reaches rck 189 ps later (97 ps at fast, 3.6 GHz), nearly an input period (222 ps), so rck
rises just after o2 falls again and mcb changes while Q2 is high, 58 ps (falling) to 112 ps
(rising) after rck. Each edge of the counter's mc comes at least 177 ps before the next rck
rise, and mcb's last edge comes at least 86 ps before the edge of flop 1 that uses it. The weak
point is the register's own clock-edge glitch: with mc low, stage 3 conducts through its
clocked n stack until br falls, and mcb (held at 1.14 V) dips to 0.67..0.69 V at every rck
rise, inside the Q2-high window where flop 1 reads it; the count held. At fast, 3.6 GHz, the
glitch (to 0.75 V of 1.26 V) falls while Q2 is low, where flop 1 does not read mcb. A second
hand run with stage 2's n stack at 2 um and stage 3's at 0.8 um ("b falls before mcb dips far", as in
the counter's flops) held the dip at 0.91 V but moved mcb's last edge to 64 ps before flop 1's
edge, and shortened fb's high time by 7 ps at every period; it counted 32 / 31 at slow 4.5 GHz
and at fast 3.6 GHz (60 ns). The same three signoff commands with these sizes (schematic,
2026-12-22, the b749983 cells with the four widths changed, not committed; 3.9, 4.1 and
4.4 minutes):

| corner | 3.6 | 3.7 | 3.8 | 4.0 | 4.3 | 4.5 GHz | duty (%) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| slow | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.29..50.03 | 1.43..1.62 |
| tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.42..50.03 | 1.69..2.09 |
| fast | no fb / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.41..50.02 | 1.99..2.47 |

The fast 3.6 GHz deck came up in the same phase as with the first sizes (first fb edge after
14 ns at 21.78 ns), so the window gives "no fb" again.

Of the two, the second keeps mcb further from flop 1's trip points while flop 1 reads it, at
22 ps less lead of mcb's edge at the slow corner's top.

### Outcome: the bench runs to 60 ns, the candidate with the second sizes is adopted

Fix of the bench (commit 115e45e): benches/divider.sp stops at 60 ns, 1.6 ns above the 58.4 ns
that five fb rises after 14 ns need at N = 32 and 3.6 GHz for any power-up phase. The
measurement is unchanged (four periods from the first five rises after 14 ns, supply current from
14 ns to 56 ns), and so are the figures it prints and their names.

Fix of the cells (commit 8d93cee): tspc23 as in b749983, with stage 2's n stack at 2 um and
stage 3's at 0.8 um, the second sizes above, which hold mcb's clock-edge dip at 0.91 V of 1.14 V
at the slow corner against 0.67 V; 61 MOS devices, input stage, counter and counter clock chain
unchanged. Runs (schematic, 2026-12-22, commit 8d93cee, two decks at a time; 4.2, 4.5 and
4.9 minutes):

    signoff sim signoff/wakto.toml divider -j 2 --corner slow --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9
    signoff sim signoff/wakto.toml divider -j 2 --corner tt --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9
    signoff sim signoff/wakto.toml divider -j 2 --corner fast --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9

| corner | 3.6 | 3.7 | 3.8 | 4.0 | 4.3 | 4.5 GHz | duty (%) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| slow | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.29..50.03 | 1.43..1.62 |
| tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.42..50.03 | 1.69..2.09 |
| fast | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.41..50.02 | 1.99..2.47 |

(ratio_error, N = 32 / N = 31; duty over both dividers and the list, power of one divider over
the list.) Rows divider_ratio, divider_range and feedback_duty are met at all three corners; the
largest power of one divider, 2.47 mW at fast and 4.5 GHz, is within the plan's 2 mW for the
prescaler and 1 mW for the counter taken together (the split between the two cells was not
measured in these runs). At fast and 3.6 GHz, the former "no fb", the dividers give 0 / 0, duty 50.02 / 48.41 %
and 1.99 / 2.02 mW, as the 60 ns hand run did. The mc register costs 0.1 to 0.15 mW a divider.

The crossings at both ends of the list (schematic, 2026-12-22, commit 8d93cee; 1.5 minutes each):

    signoff sim signoff/wakto.toml divider -j 2 --corner slow --at temp=-40 --at fin=3.6e9,4.5e9
    signoff sim signoff/wakto.toml divider -j 2 --corner fast --at temp=125 --at vdd=1.14 --at fin=3.6e9,4.5e9

| crossing | 3.6 GHz | 4.5 GHz | duty (%) | power (mW) |
|---|---|---|---|---|
| ss, -40 C, 1.14 V | 0 / 0 | 0 / 0 | 48.43..50.04 | 1.41..1.62 |
| ff, 125 C, 1.14 V | 0 / 0 | 0 / 0 | 48.40..50.01 | 1.67..2.04 |

The cold "no fb" of N = 31 at 3.6 GHz is gone with the 60 ns stop. Not run with these cells: the
crossings at 3.7 to 4.3 GHz, the tank bench (the input stage, the tank's load, is unchanged)
and the loop benches.

## Attempt 3: not kept

The sign-off run of a085826 (`.ci/run` on a fresh clone, 2026-12-22, started 15:50), the first
whole run with the registered-mc tspc23, stopped at tt in the operating point of every tank-level
deck that loads the tank with tspc23: the tank bench at c8_f0 ("trouble with node vh"), the model
bench's oscillator deck at -40 C and the loop bench's first fit deck ("trouble with node itail").
The same decks converged with the cells before attempt 3 in every earlier run. The cause was not
found in the time left (the register's dynamic nodes have no DC path at the operating point, like
the prescaler's own, and the tank decks carry no node shunt); tspc23 went back to the cells before
attempt 3, and divider_range stays listed with its three attempts.


## Attempt 4: the registered mc with a defined mcb (not in the cells)

This attempt is kept off the cells: the model, loop, spe and spur benches and a whole sign-off
run have not been run with it. Where the text below says "the cell", it means this candidate.

The cells of attempt 3 (8d93cee: mc registered at the fall of Q2, the register's third stage
driving mcb) were restored, and mcb, which floats while the register clock rck is low, was given
a static level there. Input stage, counter and counter clock chain unchanged. Four ways were run
(schematic, 2026-12-26, divider bench three decks at a time, tank bench three decks at a time in a
pool of its own, on a machine shared with other runs); the fourth is in the cells.

| mcb's static means | commit | MOS | divider bench, 3.6 to 4.5 GHz | tank bench |
|---|---|---|---|---|
| keeper latch: sense inverter 0.15 n / 0.3 p, feedback 0.15 / 0.5 um p and 0.15 / 1 um n | 2db09cc | 65 | 0 / 0 everywhere, three corners | tt: 32 decks need a node shunt, c26_f0 hung; slow, fast not run |
| pmos 0.15 / 8 um from vdd, gate on vss (always on) | 537e64d | 62 | 0 / 0 everywhere, three corners | tt clean; slow: 7 decks need a shunt, c2_f0 hung; fast not run |
| the same pmos with its gate on rck | 59543d9 | 62 | slow: 1 / 1 at 4.3 GHz, 1 in one divider at 4.5 GHz | clean at three corners |
| pmos 0.15 / 0.13 um, gate on rck, in series with the 0.15 / 8 um pmos, gate on vss | a3a2adf | 63 | 0 / 0 everywhere, three corners | clean at three corners |

(ratio_error, N = 32 / N = 31.) "Need a shunt": without a node shunt the deck found no operating
point and the bench ran it again at 1 Gohm, where it converged; "hung": ngspice stayed more than
six minutes in its transient operating point, and the run was stopped. The decks that needed a
shunt at tt with the latch were every one with coarse bit 1 set (bands 2, 3, 6, 7 ... 30, 31,
both fine ends, and the dither deck); at slow with the always-on pmos, c2_f255, c10_f0,
c10_f255, c18_f0, c18_f255, c26_f0 and c26_f255. The commands:

    signoff sim signoff/wakto.toml divider --corner slow --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9 -j 3
    signoff sim signoff/wakto.toml divider --corner tt --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9 -j 3
    signoff sim signoff/wakto.toml divider --corner fast --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9 -j 3
    signoff sim signoff/wakto.toml tank --corner tt     (slow, fast)

Divider runs: 5.8, 5.8 and 6.1 minutes a corner with the latch and 5.3, 4.6 and 5.0 with the
always-on pmos (slow, tt, fast); the gated long pmos was stopped after the slow corner (4.2
minutes: ratio_error 0 / 0 from 3.6 to 4.0 GHz, duty down to 46.7 % at 4.3 GHz). Its gate of
1.2 um2 puts an estimated 10 fF on rck, about twice the register's own clock load, which
delays rck; this was not traced in a waveform.

### Hand runs of the tank decks

Each bench's own decks (node shunt taken out, tspc23 swapped in the deck's cell file, `ngspice
-b`, three at a time, a limit of 60 to 150 s each):

| tspc23 in the deck | tt: c2_f0, c10_f0 | tt: c26_f0, c31_f255_d1 | slow: c2_f0, c10_f0, c26_f0, c2_f255 |
|---|---|---|---|
| cells before attempt 3 (46 MOS) | ok | | ok |
| attempt 3, mcb floating (61 MOS) | ok | | ok |
| keeper latch | no operating point | | |
| keeper latch, feedback devices 2 um long | no operating point | no operating point | |
| sense inverter and p keeper only | ok | ok | |
| always-on pmos, 0.15 / 4 um | ok | ok | |
| always-on pmos, 0.15 / 8 um | ok | ok | no operating point (c2_f0: transient operating point over 60 s) |
| long pmos gated by rck | ok | ok | ok |

Nine more tt decks (c0_f0, c8_f0, c7_f255, c19_f0, c23_f255, c30_f0, c31_f255, c16_f128,
c16_f128_vl) converged with the cells before attempt 3 and with the 4 um pmos. The gated long
pmos, and then the cell's series pair, each ran all 75 deck bodies at tt, slow and fast (225
decks each: the slow run's decks with each corner's model header), and every deck found its
operating point without a shunt, in 4 to 14 s. Which change of the matrix stops Newton's method
is not understood: the latch fails at tt and the always-on pmos at slow in decks where the
floating mcb converges, and attempt 3's failure in its sign-off run at c8_f0 (22 December, with
that day's oscillator cells) was not reproduced with today's cells. A pull-up switched by rck is
off wherever stage 3 drives mcb, so it alters the operating point only where mcb floats.

### The cell: a pull-up on mcb while rck is low

mcb takes a 0.15 / 0.13 um pmos from vdd with its gate on rck, in series with a 0.15 / 8 um
pmos with its gate on vss (commit a3a2adf): while rck is low mcb has a defined level, high (mc
low, divide by 2), at the operating point and with the clock stopped; while rck is high stage 3
drives it and the pull-up is off. The long device alone draws 0.41, 0.72 and 1.19 uA at slow, tt
and fast into a low mcb (operating points of the one device with 0.1 V on its drain), which lifts
a held-low mcb by under 60 mV in the input cycle that rck is low (an estimated 6 fF on mcb); the
short device adds 0.2 fF to rck. 63 MOS devices (46 before attempt 3).

### Runs of the cell

Divider bench (schematic, 2026-12-26, commit a3a2adf, three decks at a time; slow in two runs of
2.4 and 2.1 minutes, tt 5.0 and fast 5.7 minutes):

    signoff sim signoff/wakto.toml divider --corner slow --at fin=4.3e9,4.5e9,3.6e9 -j 3
    signoff sim signoff/wakto.toml divider --corner slow --at fin=3.7e9,3.8e9,4.0e9 -j 3
    signoff sim signoff/wakto.toml divider --corner tt --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9 -j 3
    signoff sim signoff/wakto.toml divider --corner fast --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9 -j 3

| corner | 3.6 | 3.7 | 3.8 | 4.0 | 4.3 | 4.5 GHz | duty (%) | fb delay (ns) | power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| slow | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.28..50.03 | 0.680..0.707 | 1.43..1.62 |
| tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.42..50.03 | 0.516..0.528 | 1.69..2.09 |
| fast | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 48.41..50.02 | 0.389..0.391 | 1.99..2.47 |

(ratio_error, N = 32 / N = 31; duty over both dividers and the list, power of one divider.) These
agree with the always-on pmos within 0.02 mW and 0.01 % of duty; attempt 3's cell gave
1.43..1.62, 1.69..2.09 and 1.99..2.47 mW, so the pull-up costs no measurable power.

Tank bench (schematic, 2026-12-26, commit a3a2adf, three decks at a time in a pool of its own on
a shared machine; 2.5, 2.8 and 4.3 minutes):

    signoff sim signoff/wakto.toml tank --corner tt
    signoff sim signoff/wakto.toml tank --corner slow
    signoff sim signoff/wakto.toml tank --corner fast

All 75 decks at each corner found their operating point without a node shunt, and every figure
reads as in oscillator.md at its rounding:

| figure | tt | slow | fast |
|---|---|---|---|
| fmin (GHz) | 3.6611 | 3.6847 | 3.6114 |
| fmax (GHz) | 4.2148 | 4.2710 | 4.1367 |
| least band overlap | 0.9537 | 0.9437 | 0.9649 |
| code sense | 1 | 1 | 1 |
| mean coarse step (MHz) | 9.959 | 11.396 | 8.353 |
| Kf (MHz) | 0.8496 | 0.7997 | 0.9397 |
| dither unit (MHz) | 1.086 | 1.025 | 1.140 |
| Kvp (MHz/V) | 104.50 | 110.21 | 101.47 |
| coarse step ratios b1..b4 | 2.007..2.060 | 2.007..2.067 | 2.003..2.054 |
| fine step ratios b1..b7 | 1.972..2.035 | 1.982..2.035 | 1.990..2.042 |
| clk_out duty (%) | 50.63 | 52.75 | 50.14 |
| least swing (V peak) | 0.986 | 0.796 | 1.097 |
| core and bias leg, output buffer (mW) | 2.723, 1.892 | 2.072, 1.481 | 3.410, 2.178 |

The input stage, the tank's load, is the same as before, so no figure moved. The runs of 59543d9
(the long pmos on rck; 2.4, 2.3 and 3.8 minutes) gave the same fmin, fmax, swing, duty and power,
and the rest within 0.004 MHz of the dither unit, 0.04 MHz/V of Kvp and 0.015 of a step ratio.
The model, loop and spe benches, which also load the tank with tspc23, were not run with this
cell.

The crossing ss, 1.14 V, -40 C (schematic, 2026-12-26, commit a3a2adf; 2.7 and 2.4 minutes):

    signoff sim benches/crossings.toml divider --corner slow_cold --at fin=3.6e9,3.8e9,4.5e9 -j 3
    signoff sim benches/crossings.toml divider --corner slow_cold --at fin=3.7e9,4.0e9,4.3e9 -j 3

ratio_error 0 / 0 at 3.6, 3.7, 3.8, 4.0, 4.3 and 4.5 GHz, duty 48.42..50.04 %, fb delay
0.680..0.702 ns, 1.41..1.62 mW. The cold "no fb" of N = 31 at 3.6 GHz in divider.md was the
56 ns window. The other crossings were not run with this cell.

## The band moves with temperature: attempt 4 goes into the cells

### What was seen

The vco level as the top level wires it (bias cell on the tail, divider and output buffer as
loads, ss, 1.14 V, passives wcs) was kicked and run 100 ns with N = 31 at band codes around
3.875 GHz and five temperatures. A band of wrong counts 20 to 90 MHz wide slid from about 3.76 to
3.86 GHz at 125 C up to about 3.90 to 3.94 GHz at -40 C; near 40 C it sat on 3.875 GHz, where the
divider counted 34 for 31, so a loop at N = 31 could not hold its lock frequency there, and the
2 ms ramp at the slow corner carries the band through it. The divider bench had missed it: it
drove six frequencies (none at 3.875 GHz with N = 31) at each corner's own temperature only.

### Cause

The race above: at the slow process the counter's mc path is about two input periods long, so it
lands on flop 1's sampling edge in some band of frequencies, and the band moves with the gates'
delay, that is with temperature and supply.

### The row that shows it

Row divider_temperature (signoff/wakto.toml) counts N = 31 and 32 at 3.875 and 4.000 GHz at ss,
1.14 V, passives wcs, at -40, 0, 40, 80 and 125 C, driven at 0.4 V peak a node (0.8 V peak
differential, the tank bench's least swing at slow). On the cells of 6714cad (`signoff sim
signoff/wakto.toml divider --corner slow --at temp=-40,0,40,80,125 --at fin=3.875e9,4.0e9 --at
amp=0.4 -j 3`, schematic, 2026-12-27 23:22):

| fin | -40 C | 0 C | 40 C | 80 C | 125 C |
|---|---|---|---|---|---|
| 3.875 GHz, worst of N = 32 / 31 | 1 | 1 | **3** | 0 | 0 |
| 4.000 GHz | 0 | 0 | 0 | 0 | 0 |

(At 40 C a second hand run at 0.35 V and one at 0.8 V peak gave 3 and 1.)

### Fix

Attempt 4's cell, rebuilt from 8d93cee's register with the pull-up on mcb described above (its
commit a3a2adf did not reach main): mc registered at the fall of Q2, so each swallow lands one
prescaler cycle after the counter's request, whatever the path's delay between 0.9 and 2.4 input
periods. Why the tank-level decks found no operating point with attempt 3: while rck is low the
register's last stage turns off both its paths, and mcb, which gates flop 1's mc branch, had no
DC path at all; the operating point then rested on gmin at that node. The pull-up switched by rck
is on exactly when mcb would float, and with it all 75 tank decks converged at tt, slow and fast
on 2026-12-26 and again in the runs below. Why the keeper latch and the always-on pmos, which
also define mcb, left some decks without an operating point was not found.

### Runs of the cells (schematic, 2026-12-27)

- Divider bench at the three corners, the rows' points (`signoff sim signoff/wakto.toml divider
  --corner tt,slow,fast -j 3`, 23:35 to 00:03): divider_ratio, divider_range, divider_temperature
  (at slow) and feedback_duty met; ratio_error 0 / 0 everywhere, duty 48.28 to 50.04 %.
- The crossings at 3.6, 4.0 and 4.5 GHz: 0 / 0 at all four (doc/divider.md).
- `make divider-sweep` (doc/divider.md, Temperature and supply): 0 / 0 from 3.6 to 4.45 GHz at
  every temperature and supply end run; at 4.5 GHz, ss, 1.14 V, 0 to 80 C, N = 31 counts 32. The
  waveform shows the counter's mc high for two prescaler cycles, so that miss is made inside the
  counter, after the register has removed the race: the decode mcd falls only 0.31 input periods
  before the counter clock that should clear mc, and the mc flop misses it (doc/divider.md). It is
  listed as divider_top.
- Tank bench at tt, slow and fast (`signoff sim signoff/wakto.toml tank --corner tt,slow,fast`):
  every deck found its operating point without a node shunt; tuning_low, tuning_high,
  band_overlap and clock_duty met with the figures of doc/oscillator.md (fmin 3.6847 GHz at slow,
  fmax 4.1367 GHz at fast, overlap 0.9437, duty 52.75 % at slow).
- Loop bench at tt, slow and fast (`--samples 0`): every row met; lock residual 3.86 to 5.59 ps,
  model_agreement 7.26 to 11.32 %, tencycle_model 2.87 to 15.75 %, open drift 0.005 to 0.578 ps,
  power 5.72 to 8.32 mW (7.04 to 7.08 at tt, 0.13 mW above the cells before, the register's share);
  66.1, 65.0 and 71.5 CPU-minutes.
- Model bench at three corners: bandwidth 1.532 to 2.031 MHz, peaking at most 1.000 dB, ramp fine
  code 30.6 to 68.2 %, no loss of lock, calibration_failure met; spe bench: 1.361 to 2.010 ps; spur
  bench: -69.74 to -59.33 dBc (all `--samples 0`; the mismatch samples run in the whole run).
