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
(divide by 3). Flop 1 reads mc at the edge that ends state 01. The mc branch of flop 1 has no
clock device, which keeps every stack two high; see notes/divider-prescaler-loop.md. out is /Q1
through two inverters.

The counter's mc does not reach flop 1 directly: its path from the rise of Q1 (the counter's
clock) is 0.9 input cycles at the fast corner and 3.6 GHz to 2.4 at the slow corner and 4.5 GHz,
so a direct path lands on flop 1's sampling edge at some frequency at every temperature. tspc23
registers it once more, at the fall of Q2: o2 drives a high-trip inverter and three more (about
120 ps at the slow corner) into the clock rck of a TSPC register whose inverting last stage is mcb
itself. The fall of Q2 comes with the next rise of Q1, so the register takes the mc that the
counter made one prescaler cycle earlier, and the counter's next change comes after rck. In
waveforms of the slow corner at 4.5 GHz (notes/divider-range.md) mc led rck by at least 177 ps and
mcb settled at least 64 ps before the edge of flop 1 that reads it; both margins grow with the
input period. Each swallow thus comes one prescaler cycle after the counter asks for it, inside
fb's high time; the sweep below finds no race of the prescaler, and its one miss, at 4.5 GHz,
comes from inside the counter. While rck is low
the register's last stage drives mcb to neither rail; a weak pull-up that conducts only then
(0.15 / 0.13 um on rck in series with 0.15 / 8 um, 0.4 to 1.2 uA) gives mcb a level at the
operating point, which the tank-level decks need to converge.

## Counter

The program counter is a mod-15 Johnson ring of eight TSPC flops (j1 <= NOR(j7, j8)); each of its
15 states lasts one prescaler cycle. mc is decoded from the ring's next state and registered in
its own flop: high in the state after all-zero (S = 1), and in the one after that as well
(S = 2). A ninth flop copies j1 and drives fb through a 1 um / 2 um and a 3 um / 6 um inverter, so
fb is high for ring states 1 to 7, which contain both swallow cycles: 16 of 32 or 15 of 31 input
cycles. The counter clocks on the rise of Q1; tspc23 registers its mc (above).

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
dividers, ndiv31 tied by kit tie cells, share a differential source on 0.6 V behind 100 ohm and
3 fF; each fb drives two kit sg13g2_inv_2 inputs and 10 fF. The supplies ramp up from zero, and
four fb periods after the first fb rise after 14 ns are measured (the deck runs to 60 ns, so
they fit for any power-up phase down to 3.6 GHz). Figures at 4.0 GHz and 0.35 V peak a node, from
`signoff sim signoff/wakto.toml divider --corner tt,slow,fast -j 3` (schematic, 2026-12-27):

| figure | tt | slow | fast |
|---|---|---|---|
| ratio_error, N = 32 / N = 31 | 0 / 0 | 0 / 0 | 0 / 0 |
| fb_duty_pct, N = 32 / N = 31 (%) | 50.03 / 48.42 | 50.03 / 48.42 | 50.02 / 48.41 |
| fb_period_ns, N = 32 / N = 31 | 8.000 / 7.750 | 8.000 / 7.750 | 8.000 / 7.750 |
| fb rising edge after the tank's zero crossing (ns) | 0.524 | 0.692 | 0.390 |
| power of one divider, N = 32 / N = 31 (mW) | 1.87 / 1.89 | 1.54 / 1.56 | 2.19 / 2.22 |

The same run at the rows' frequency list (3.6, 4.0, 4.3 and 4.5 GHz) counted right at every
point: ratio_error 0 / 0, duty 48.28 to 50.03 %, fb delay 0.516..0.528, 0.680..0.707 and
0.389..0.391 ns and one divider's power 1.69..2.09, 1.43..1.62 and 1.99..2.47 mW (tt, slow,
fast). The plan gives the prescaler 2 mW and the counter 1 mW; most of tspc23's power is the
crowbar current of the self-biased input stages.

The fb delay is traced through every stage to the differential zero crossing of the tank that
started the edge; it is the same for N = 31 and N = 32 within 0.1 ps. The loop sees it as a fixed
offset of the feedback phase.

![divider at ss, 1.14 V, 40 C, 3.875 GHz](plots/divider_slow_40c.png)

The plot (scripts/divider_plot.py on the run of the row divider_temperature at 40 C below) shows
the counter's mc, the registered mcb, which changes one prescaler cycle later, and fb of both
dividers.

## Temperature and supply

The counter's mc path moves with temperature and supply, so the divider is judged over the
junction range as well as at each corner's own temperature. The row divider_temperature counts
N = 31 and 32 at the two lock frequencies, 3.875 and 4.000 GHz, at ss, 1.14 V, passives wcs, at
-40, 0, 40, 80 and 125 C, driven at 0.4 V peak a node (0.8 V peak differential, the tank bench's
least swing at slow). `signoff sim signoff/wakto.toml divider --corner slow --at temp=-40,0,40,80,125
--at fin=3.875e9,4.0e9 --at amp=0.4` (schematic, 2026-12-27): ratio_error 0 / 0 at all ten
points, duty 48.42 to 50.04 %, fb delay 0.683..0.694 ns.

`make divider-sweep` widens it over the oscillator's range; its results:

| process, supply, passives | frequencies | -40 C | 0 C | 40 C | 80 C | 125 C |
|---|---|---|---|---|---|---|
| ss, 1.14 V, wcs | 3.6 to 4.5 GHz in 50 MHz steps | 0 | **1** at 4.5 GHz | **1** at 4.5 GHz | **1** at 4.5 GHz | 0 |
| ss, 1.26 V, wcs | 3.6, 3.875, 4.0, 4.25, 4.5 GHz | 0 | 0 | 0 | 0 | 0 |
| ff, 1.14 V, bcs | as above | 0 | 0 | 0 | 0 | 0 |
| ff, 1.26 V, bcs | as above | 0 | 0 | 0 | 0 | 0 |
| tt, 1.2 V | as above | 0 | 0 | 0 | 0 | 0 |

(Worst ratio_error of N = 32 and 31; schematic, 2026-12-27 23:40 to 2026-12-28 01:24, the ff points
at 4.25 and 4.5 GHz and at 4.0 GHz, 125 C, 1.26 V run again in folders of their own after the first
run was stopped.) Duty stays within 48.23 to 50.04 % and the fb delay within 0.667..0.704 ns (ss,
1.14 V), 0.542..0.593 (ss, 1.26 V), 0.468..0.483 (ff, 1.14 V), 0.387..0.414 (ff, 1.26 V) and
0.509..0.537 ns (tt).

The divider counts right from 3.6 to 4.45 GHz at every temperature and supply end that was run,
above the oscillator's highest fmax: 4.271 GHz at the slow corner (tank bench, doc/oscillator.md)
and 4.384 GHz at the crossing ss_passive_bcs (doc/crossings.md). At 4.5 GHz, ss, 1.14 V, from 0 to
80 C, N = 31 counts 32. A copy of the 40 C deck with the waveforms (scripts/divider_plot.py's
simulation, the same cells) shows the counter's own mc high for two prescaler cycles, 0.13 to 4.89
input periods after an fb rise, where N = 31 asks for one; the register took it at two rck edges,
0.84 and 2.87 periods after mc rose, so the extra swallow comes from inside the counter, not from
the prescaler's race. A second copy that writes the counter's nodes (2026-12-28 03:05) traces it:
j1 rises 0.90 input periods after the counter clock, the decode mcd falls 0.80 periods later
through its two-high 0.6 um nmos stack, only 0.31 periods before the next counter clock, and the
mc flop's first stage has then risen only to 0.45 V, so the flop misses the fall and mc stays high
a second cycle: a setup miss of the counter's mc flop in a divide-by-2 cycle. The miss stands in
signoff/pending as divider_top, and the rows divider_range (4.5 GHz at the slow corner's 125 C)
and divider_temperature hold.

## Crossings

The four crossings of benches/crossings.toml at 3.6, 4.0 and 4.5 GHz, 0.35 V peak a node
(`signoff sim benches/crossings.toml divider --corner slow_cold,fast_hot_low,ss_passive_bcs,ff_passive_wcs
--at fin=3.6e9,4.0e9,4.5e9 --at amp=0.35`, schematic, 2026-12-27):

| crossing | 3.6 GHz | 4.0 GHz | 4.5 GHz | duty (%) | fb delay (ns) | power (mW) |
|---|---|---|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 0 / 0 | 0 / 0 | 0 / 0 | 48.42..50.04 | 0.680..0.702 | 1.41..1.62 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | 0 / 0 | 0 / 0 | 0 / 0 | 48.40..50.01 | 0.477..0.485 | 1.67..2.05 |
| ss_passive_bcs (ss, 1.14 V, 125 C, bcs) | 0 / 0 | 0 / 0 | 0 / 0 | 48.33..50.03 | 0.680..0.706 | 1.43..1.62 |
| ff_passive_wcs (ff, 1.26 V, -40 C, wcs) | 0 / 0 | 0 / 0 | 0 / 0 | 48.41..50.02 | 0.390..0.393 | 1.98..2.46 |

(ratio_error, N = 32 / N = 31.)

## Not run

Mismatch and the divider's contribution to jitter (its noise is not estimated yet; the budget
holds 0.2 ps for the divider and detectors together). No layout exists for these cells.

## Size

| cell | MOS devices | other |
|---|---|---|
| tspc23 | 63 | 2 cap_cmim (60 fF), 2 rppd (12 kohm) |
| counter | 146 | |
