# Phase detectors: pfd and bbflop

Both detectors sit on the same two nets, ref from the refbuf and fb from the divider. The pfd
drives the pump of the proportional path; the bbflop gives the sign that the integral path
accumulates. The loop settles where the bbflop reads early and late equally often, so the
bbflop's threshold is the loop's static phase error, and it must also sit at the pfd's zero so
that the pump delivers no net charge in lock. Each cell takes ref and fb through the same input
inverter (2 um / 3 um), so the two nets carry equal loads.

## pfd

A tri-state detector built from two static master-slave flops with D tied high. The master of
each flop is set while its clock is low and cleared by the reset; the slave follows the master
while the clock is high and is cleared by the reset too. A reset that arrives while the clock is
still high therefore also clears the master, and the flop cannot set again before its next
rising edge. The reset is the AND of both flop outputs through one delay stage and two driver
stages. Its NAND is built as two half stacks with swapped inputs so that both flops see the
same load. Each output pair takes out through two inverters and outb through an always-on
transfer gate and one inverter, so the complementary switch gates of the pump cross together.

| port | direction | function |
|---|---|---|
| ref | in | reference, rising edge active |
| fb | in | feedback from the divider, rising edge active |
| up, upb | out | high (low) from ref's rising edge until the reset, when ref leads fb |
| dn, dnb | out | high (low) from fb's rising edge until the reset, when fb leads ref |
| vdd, vss | supply | 1.2 V |

## bbflop

A NAND mutex decides which of d (fb) and ck (ref) rose first. Both inputs reach it through equal
inverter pairs with equal loads, so its threshold sits at zero skew only when both nets carry the
same edge, and no delay on d has to track the decision time over corners. In the IP they do not: ref
comes from the refbuf and fb from the counter's output stage (a 1 um / 2 um and then a 3 um / 6 um
inverter), whose slower edge moves the threshold. The spe bench drives fb from a kit sg13g2_buf_4
(benches/phase_osc.spice), so its balance point does not include that shift. A filter after each
half of the mutex (a pmos fed from the other half) keeps both grants low while the pair is
metastable. A window after each ck rising edge (0.56 ns at tt, 0.83 ns slow, 0.40 ns fast) lets the
grant into an SR latch, which holds q until the next window. The window keeps a later change of d or
ck (ck falling while d waits, or d falling while ck is high) out of q.

| port | direction | function |
|---|---|---|
| d | in | fb |
| ck | in | ref |
| q | out | 1 when fb rose before ref (the oscillator is fast), held until the next ref rising edge |
| qb | out | complement of q |
| vdd, vss | supply | 1.2 V |

## Figures

All figures are from schematic simulations with junction areas and estimated wire loads. The
inputs are driven by kit sg13g2_inv_2 cells from sources with 60 ps edges, the pfd outputs carry
4 fF of switch gate and 10 fF of wire each, and q drives a kit sg13g2_dfrbp_1 clocked on ref's
falling edge, as the controller captures it.

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| bbflop resolved at +1 ps and -1 ps | 1, 1 | 1, 1 | 1, 1 | bbflop |
| bbflop clock-to-q at +1 ps / -1 ps (ns) | 0.43 / 0.50 | 0.62 / 0.72 | 0.30 / 0.35 | bbflop |
| bbflop threshold at the ports (ps) | 0.01 | 0.04 | 0.04 | bbflop_balance |
| pfd zero at the ports (ps) | -0.01 | 0.01 | 0.02 | bbflop_balance |
| balance offset, threshold less pfd zero (ps) | 0.02 | 0.03 | 0.02 | bbflop_balance |
| pfd reset, up and dn width at zero skew (ps) | 266 | 373 | 192 | pfd |
| up/dn rising-edge skew at zero skew (ps) | 0.00 | 0.00 | 0.00 | pfd |
| upb falling after up rising (ps) | 6.2 | 7.2 | 3.4 | pfd |
| ref rising to up rising (ps) | 279 | 390 | 201 | pfd |
| up - dn width per ps of skew, at +-5 ps | 1.08 | 1.07 | 1.08 | pfd |

The project's sign-off rows for this block are the bbflop's resolution (at least 1) and
clock-to-q (at most 2.0 ns, so that it settles before a 40 % reference falls; 3.5 ns before the accepted duty reached 40 %); both hold at every corner. The reset stays above the plan's 150 ps
dead-zone bound at the fast corner. The width difference grows a little faster than the skew
(about 1.07 ps per ps at every corner), because the output of the flop that fired last rises a
few picoseconds later and is cleared a few picoseconds sooner than the other (seen at 100 ps of
skew). The curve is smooth and odd about zero, with no dead zone. The loop model takes pump
charge against phase error from the propath transfer, which includes it.

![pfd transfer](plots/pfd_transfer.png)

## Mismatch

The kit's mismatch models were drawn for ten seeds at tt (seeds 11 to 20, mos_tt_mismatch, each
seed held through the whole balance search). Figures are referred to the skew at the cell ports.

| figure | mean | sigma | 3 sigma | range |
|---|---|---|---|---|
| bbflop threshold (ps) | -0.47 | 1.70 | 5.1 | -3.36 to 2.45 |
| pfd zero (ps) | 1.91 | 4.49 | 13.5 | -7.90 to 8.40 |
| threshold less pfd zero (ps) | -2.38 | 4.50 | 13.5 | -7.56 to 7.08 |

The threshold, which sets the loop's static phase error, stays within the 10 ps (3 sigma) that
the plan gives the flop. The pfd's zero scatters more, mostly from the flop core and the output
drivers (see notes/pfd-zero-mismatch.md). Its distance from the threshold only shifts vh by
about 0.4 mV per ps in lock, which the integral path absorbs. With mismatch the bbflop gives
the right sign at both +1 and -1 ps in 2 of the 10 samples; every sample's threshold lies within
3.4 ps of zero. The resolution row is judged without mismatch.

![bbflop balance with mismatch](plots/bbflop_mismatch.png)

## Size

| cell | devices | gate area |
|---|---|---|
| pfd | 74 | 17.0 um^2 |
| bbflop | 58 (4 of them load dummies) | 13.3 um^2 |

Neither cell is drawn; the gate area is the sum of W x L.

## Benches

| bench | how it is run | time a corner |
|---|---|---|
| benches/bbflop.sp | `signoff sim signoff/wakto.toml bbflop --corner tt` (slow, fast): the six cycles, rows bbflop_resolution and bbflop_clock_to_q | about 60 s (2026-12-27, loaded machine) |
| benches/bbflop_balance.sp | `signoff sim signoff/wakto.toml bbflop_balance --corner tt` (slow, fast), run by hand: the six cycles and the bisection; no row judges it | 130 s |
| benches/pfd.sp | `signoff sim signoff/wakto.toml pfd --corner tt` (slow, fast); no row judges it | 55 to 70 s |
| benches/bbflop_acq.sp | a deck in the bbflop bench's form, not yet listed in sign-off | 50 s |
| mismatch | `signoff sim signoff/wakto.toml bbflop_balance --corner tt --samples 10` (the figures below came from an earlier hand run of the same deck on seeds 11 to 20) | 140 s a sample |
| plots | `python3 scripts/pfd_plots.py` after those runs | |

The bbflop bench runs six reference cycles with skews of +20, -20, +5, -5, +1 and -1 ps, so that
every decision turns q over. The bbflop_balance bench, run by hand, runs the same cycles and then
finds the threshold by bisection: each of twelve short runs
sets q with a cycle at -20 ps and then tries one skew, and the interval from -20 to +20 ps is
halved each time. The pfd's zero comes from the up and dn widths at +5 and -5 ps, interpolated.
Both are referred to the skew at the cell ports.

## Crossings and acquisition

The bbflop bench was also run once at the crossings of the specification's ranges, ss at -40 C
and 1.14 V (`signoff sim signoff/wakto.toml bbflop --corner slow --at temp=-40`) and ff at 125 C
and 1.14 V (`--corner fast --at temp=125 --at vdd=1.14`). Both give resolved = 1 at +-1 ps, with
clock-to-q of 0.68 / 0.77 ns and 0.38 / 0.45 ns and thresholds of 0.16 ps and 0.02 ps.

benches/bbflop_acq.sp steps the skew through -3.8, -3.0, -2.0, +2.0, +3.0 and +3.8 ns (fb with
50 % duty). At tt it prints acquisition_wrong_signs = 0 over the last five. At -3.8 ns fb falls
0.2 ns after ref's rising edge, inside the latch window, and q reads 0. That reading lies next to
the loop's unstable point at half a cycle and only moves it by the window's width
(notes/bbflop-window.md).
