# Feedback divider: tspc23, counter and divider

The divider takes the two tank nodes and returns fb at the reference rate, dividing 4.000 GHz by
N = 32 or 3.875 GHz by N = 31 down to 125 MHz. It is a 2/3 dual-modulus prescaler
followed by a program counter of P = 15 prescaler cycles, of which S are divide-by-3 cycles:
N = 2P + S, with S = 2 for N = 32 and S = 1 for N = 31. The divider level (divider.spice) is the
two cells with wire estimates on the prescaler output and mc.

## Input stage

Each tank node reaches a 60 fF cap_cmim, whose far side sits at the trip point of a self-biased
inverter (3 um / 6 um, 12 kohm rppd from output to input). The tank's common mode therefore does
not matter, and any swing from 0.25 V to 0.6 V peak is amplified by a DC-coupled chain that keeps
the same 1:2 ratio (so every stage sits at its own trip point) and tapers 1 um, 2 um, 4 um into
the prescaler clock. The n side is a copy with a dummy load, so both tank nodes see the same
input. The clock swings rail to rail at every corner over that range of swing.

## Prescaler (tspc23)

Two true-single-phase-clock flops on one clock. Flop 1 computes Q1 <= NOR(Q1, Q2 & mc) in its
first stage and flop 2 copies Q1; both flops invert, so no gate sits inside flop 1's loop. With mc
low the pair toggles (divide by 2); with mc high the state 01 is followed by 00 once a cycle
(divide by 3). mc is sampled at the edge that ends state 01, two input cycles after Q1 rises. The
mc branch of flop 1 has no clock device, which keeps every stack two high; see
notes/divider-prescaler-loop.md. out is /Q1 through two inverters.

## Counter

The program counter is a mod-15 Johnson ring of eight TSPC flops (j1 <= NOR(j7, j8)); each of its
15 states lasts one prescaler cycle. mc is decoded from the ring's next state and registered in
its own flop: high in the state after all-zero (S = 1), and in the one after that as well
(S = 2). A ninth flop copies j1 and drives fb through a 1 um / 2 um and a 3 um / 6 um inverter, so
fb is high for ring states 1 to 7, which contain both swallow cycles: 16 of 32 or 15 of 31 input
cycles. The counter clocks on the rise of Q1.

There is no reset. The plain ring has stray cycles; stage 4 takes MAJ(j1, j3, j4) in place of j3,
which leaves the legal ring unchanged and brings every one of the 256 power-up states onto it
within 9 counter clocks, so the count is right within two feedback periods
(notes/divider-counter-startup.md). One-off transistor runs at tt with N = 32, started by .ic
on the flops' storage nodes in the 3-state cycle (10010010) and in the 5-state cycle (00011000),
counted 32 from the second and from the first fb period.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| tspc23 | clkp, clkn | in | tank nodes, 3.61..4.27 GHz (the oscillator's range over the corners), 0.25..0.6 V peak, common mode 0.45..0.75 V |
| tspc23 | mc | in | high: divide by 3 |
| tspc23 | out | out | /Q1, one falling edge a prescaler cycle, to the counter |
| counter | in | in | prescaler out |
| counter | ndiv31 | in | high: N = 31, low: N = 32 |
| counter | mc | out | modulus control to the prescaler |
| counter | fb | out | feedback clock, rising edge active, drives the pfd and bbflop |
| divider | clkp, clkn, ndiv31, fb | | as above |
| all | vdd, vss | supply | 1.2 V |

## Figures

Schematic simulations with junction areas and estimated wire loads (benches/divider.sp). Two
dividers, ndiv31 tied by kit tie cells, share a differential 4.0 GHz source of 0.35 V peak on
0.6 V behind 100 ohm and 3 fF; each fb drives two kit sg13g2_inv_2 inputs and 10 fF. The supplies
ramp up from zero, and four fb periods after 14 ns are measured.

| figure | tt | slow | fast |
|---|---|---|---|
| ratio_error, N = 32 / N = 31 | 0 / 0 | 0 / 0 | 0 / 0 |
| fb_duty_pct, N = 32 / N = 31 (%) | 50.03 / 48.42 | 50.03 / 48.41 | 50.02 / 48.41 |
| fb_period_ns, N = 32 / N = 31 | 8.000 / 7.750 | 8.000 / 7.750 | 8.000 / 7.750 |
| fb rising edge after the tank's zero crossing (ns) | 0.523 | 0.689 | 0.390 |
| power of one divider, N = 32 / N = 31 (mW) | 1.74 / 1.76 | 1.43 / 1.45 | 2.06 / 2.08 |
| bench run time, one thread (s) | 78 | 74 | 97 |

At tt with N = 32 the supply splits as 1.32 mW in tspc23 (most of it the crowbar current of the
self-biased input stages) and 0.42 mW in the counter, against the plan's 2 mW and 1 mW.

The fb delay is traced through every stage to the differential zero crossing of the tank that
started the edge; the same edge delay holds for N = 31 and N = 32 within 0.1 ps. The loop sees it
as a fixed offset of the feedback phase.

Run commands, from the project root:

    signoff sim signoff/wakto.toml divider -j 1 --corner tt
    signoff sim signoff/wakto.toml divider -j 1 --corner slow
    signoff sim signoff/wakto.toml divider -j 1 --corner fast

The crossings were run once each at the first cut: slow process at -40 C (`--corner slow --at
temp=-40`) gave ratio_error 0 / 0, duty 50.03 / 48.42 % and an fb delay of 0.688 ns; fast process
at 125 C and 1.14 V (`--corner fast --at temp=125 --at vdd=1.14`) gave ratio_error 0 / 0, duty
50.01 / 48.40 % and 0.482 ns. The slow-corner speed runs at 4.3 and 4.5 GHz are in
notes/divider-speed.md: the count holds at 4.3 GHz from 0.25 V to 0.6 V of swing and fails at
4.5 GHz for N = 31.

The crossings were run again over the divider row's frequency list (schematic, 2026-12-22; the
slow process there keeps the slow corner's resistors and capacitors):

    signoff sim signoff/wakto.toml divider -j 2 --corner slow --at temp=-40 --at fin=4.0e9,4.5e9
    signoff sim signoff/wakto.toml divider -j 1 --corner slow --at temp=-40 --at fin=3.6e9
    signoff sim signoff/wakto.toml divider -j 1 --corner fast --at temp=125 --at vdd=1.14 --at fin=4.0e9
    signoff sim signoff/wakto.toml divider -j 2 --corner fast --at temp=125 --at vdd=1.14 --at fin=3.6e9,4.5e9

| crossing | fin (GHz) | ratio_error, N = 32 / N = 31 | fb_duty_pct (%) | fb delay (ns) | power (mW) |
|---|---|---|---|---|---|
| ss, -40 C, 1.14 V | 3.6 | 0 / no fb | 50.04 (N = 32) | 0.702 | 1.31..1.32 |
| ss, -40 C, 1.14 V | 4.0 | 0 / 0 | 48.42..50.03 | 0.688 | 1.41..1.42 |
| ss, -40 C, 1.14 V | 4.5 | 0 / 0 | 48.41..50.02 | 0.676 | 1.47..1.48 |
| ff, 125 C, 1.14 V | 3.6 | 0 / 0 | 48.40..50.01 | 0.484 | 1.57..1.58 |
| ff, 125 C, 1.14 V | 4.0 | 0 / 0 | 48.40..50.01 | 0.482 | 1.72..1.74 |
| ff, 125 C, 1.14 V | 4.5 | 0 / 0 | 48.40..50.01 | 0.477 | 1.89..1.92 |

Cold, the slow process counts right at 4.5 GHz, so the top-end limit of the slow corner comes
with heat; the bottom-end fault at 3.6 GHz appears cold as well, so it follows the slow process.

![divider at the slow corner, 4.3 GHz](plots/divider_slow_4g3.png)

## Speed against the oscillator's range

The controller can command any frequency from fmin to fmax of the oscillator: 3.661..4.215 GHz at
tt, 3.685..4.271 GHz at slow and 3.611..4.137 GHz at fast (oscillator.md). The divider must count
right up to 1.05 x the highest fmax, 4.485 GHz. The divider row's frequency list for that is
fin = 3.6, 4.0, 4.3 and 4.5 GHz at every corner. One run of the list at the three corners
(schematic, 2026-12-22, divider cells as in commit 93dc5e2):

    signoff sim signoff/wakto.toml divider -j 3 --corner tt,slow,fast --at fin=3.6e9,4.0e9,4.3e9,4.5e9

| fin (GHz) | tt | slow | fast |
|---|---|---|---|
| 3.6 | 0 / 0 | no fb / 2 | 0 / 0 |
| 4.0 | 0 / 0 | 0 / 0 | 0 / 0 |
| 4.3 | 0 / 0 | 0 / 0 | 0 / 0 |
| 4.5 | 0 / 0 | 0 / 1 | 0 / 0 |

(ratio_error, N = 32 / N = 31.) Duty stays within 48.4..50.0 % wherever the count is right; one
divider draws 1.58..1.95 mW at tt, 1.31..1.47 mW at slow and 1.87..2.31 mW at fast from 3.6 to
4.5 GHz. The run took 7.6 minutes for the twelve decks on three threads.

The divider counts right at tt and fast over the whole list, but not at slow at either end:

- At the top it holds to 4.40 GHz and N = 31 counts 32 from 4.45 GHz (a hand-run copy of the bench,
  40 ns long, at 4.40 and 4.45 GHz). The oscillator now stops at 4.271 GHz there, so the count is right to
  1.03 x fmax but not to 1.05 x fmax (notes/divider-range.md).
- At the bottom it miscounts below 4.0 GHz: ratio errors of 1 / 1 at 3.65 and 3.7 GHz, 1 / 2 at
  3.8 GHz, and at 3.6 GHz 2 for N = 31 while the N = 32 divider stopped giving fb edges
  (`signoff sim signoff/wakto.toml divider -j 3 --corner slow --at fin=3.65e9,3.7e9,3.8e9`).
  A hand run at 3.6 GHz shows mc reaching flop 1 on the edge that samples it, so that flop 1
  half-switches and the prescaler gives cycles of 0.76, 1.02 and 1.12 input periods. It is the
  race of the top end: at the slow corner the mc path is about two input periods long over the
  whole range (notes/divider-range.md). The oscillator reaches down to 3.685 GHz at slow, so this
  too lies inside the range. It had not been run before (the 3.6 GHz bottom was listed as not
  run); it is open.

A second attempt registered mc once more inside the prescaler, clocked at a fixed phase of its
cycle (notes/divider-range.md, attempt 2). Runs with trial cells (schematic, 2026-12-22, not
adopted; the cells above are unchanged), three decks at a time:

    signoff sim signoff/wakto.toml divider -j 3 --corner slow --at fin=3.6e9,4.5e9,3.8e9
    signoff sim signoff/wakto.toml divider -j 3 --corner slow --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9
    signoff sim signoff/wakto.toml divider -j 3 --corner tt,fast --at fin=3.6e9,3.7e9,3.8e9,4.0e9,4.3e9,4.5e9

| trial | corner | 3.6 | 3.7 | 3.8 | 4.0 | 4.3 | 4.5 GHz |
|---|---|---|---|---|---|---|---|
| duplicate third stage of flop 1 drives the counter and an mc register at the rise of Q1 | slow | 0 / 0 | | 0 / 0 | | | no fb |
| mc register at the fall of Q2, two clock inverters more, equal-width first | slow | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 0 |
| as above, first clock inverter with a high trip point | slow | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| as above | tt | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| as above | fast | no fb / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

(ratio_error, N = 32 / N = 31.) The last trial counts right everywhere but at the fast corner at
3.6 GHz, where the N = 32 divider gave no fb edge in the bench (a 40 ns hand-run copy counted 32);
duty 48.4..50.0 %, power 1.42..1.63 mW at slow, 1.68..2.07 at tt and 1.98..2.46 at fast, about
0.1 mW above the cells in use. Both divider faults at the slow corner stay open until the fast
corner's fault is explained.

## Not run

Mismatch and the divider's
contribution to jitter (its noise is not estimated yet; the budget holds 0.2 ps for the divider
and detectors together). No layout exists for these cells.

## Size

| cell | MOS devices | other |
|---|---|---|
| tspc23 | 46 | 2 cap_cmim (60 fF), 2 rppd (12 kohm) |
| counter | 146 | |

## The divider's range (R10)

The cells above miscount at the slow corner at 3.6 and 4.5 GHz (divider_range, listed in
signoff/pending). Attempt 3 (doc/notes/divider-range.md) registered mc inside tspc23 at the fall of
Q2 and counted right from 3.6 to 4.5 GHz at every corner in the divider bench, but with it the
tank-level decks, which load the tank with tspc23, failed their operating point at tt, so it is not
in the cells. The divider bench now runs to 60 ns, so that four fb periods after 14 ns fit for any
power-up phase down to 3.6 GHz; the figures above were taken with its earlier 56 ns stop.

