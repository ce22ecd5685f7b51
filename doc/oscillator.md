# Oscillator

The oscillator is a complementary cross-coupled LC oscillator on a 2.0 nH differential coil. Its
tank holds a 5-bit binary coarse bank of switched cmim pairs, a fine bank of 255 unit MOS
capacitors plus one dither unit, and an AC-coupled inversion-mode varactor on the proportional
path's hold node (vh). An AC-coupled, self-biased inverter chain turns the tank swing into the
output clock. A higher coarse or fine code always gives a higher frequency, and so does a higher
vh.

Every figure on this page is from the schematic (transistors with junction areas and estimated
wire loads) unless it is marked otherwise. Nothing here has been drawn or extracted.

## Cells

| cell | ports | contents |
|---|---|---|
| vco | vh c0..c4 f0..f7 dith itail en tankp tankn vdd vss | coil, core, banks, varactor and its bias; defines the fine groups |
| vco_core | tankp tankn itail en vdd vss | NMOS 2 x 64/0.26 um, PMOS 2 x 96/0.26 um, tail mirror 32:1 from the diode on itail |
| coarse_unit | tankp tankn b vdd vss | 2 x 12 fF cmim, 3/0.13 um NMOS switch driven by an inverter of b, plates biased from b through 100 kohm rhigh |
| fine_unit | tankp tankn b vdd vss | 2 x NMOS 0.4/0.28 um, gates on the tank, source and drain on b |
| pvar | vh tankp tankn vss | 2 x NMOS 13/0.5 um (rfmode=1), source and drain on vh |
| outbuf | tankp tankn clk_out vdd vss | 96 fF coupling, first inverter 4/8 um with 20 kohm rppd feedback, then 8/16 and 16/32 um; replica first stage on tankn |

Code inputs are logic levels from kit buffers. b high removes a unit's capacitance: in a coarse
unit it opens the switch and lifts both plates to vdd, and in a fine unit it depletes the
channel. Bit ci drives 2^i coarse units, and bit fi drives a group of 2^i fine units built from
nested groups (fine_g1 .. fine_g128); no instance carries m=.

The coil is a pi model: 2.0 nH with 5.0 ohm in series (Q = 10 at 4 GHz) and 30 fF to the
substrate at each port through 300 ohm. A 155 fF cmim across the tank places the bands. The
varactor gates see the tank through 294 fF cmim and sit at 0.875 vdd, set by an rhigh divider,
so that the swing crosses the varactor's C-V step near its middle at every corner.

The varactor loads vh with 126 fF at tt (118 fF slow, 137 fF fast), the charge that a 20 mV
step of vh draws while the tank oscillates at band 16, fine code 128 (hand runs of the tank deck
without its hold capacitor, not part of the bench). This capacitance is part of Ch.

`en` low turns the tail off: the tail gate is switched from the diode to vss.

The tail's reference current comes from the bias cell (cells/bias.spice, ibias_vco): a rising core
share and a falling threshold share, like the pump reference but with more of the rising one, so
that the hot slow corner keeps its swing: 115.8 / 118.3 / 120.5 uA at tt / slow / fast, and 108.8 to
133.4 uA (x1.23) from -40 to 125 C at tt (bias bench, schematic, 2026-12-28;
doc/notes/bias-temperature.md). The tank bench, the loop model's oscillator fit and the jitter decks
hold the bias cell on its own supply, as the IP does
(doc/notes/oscillator-tail-bias.md).

## Figures

Tank bench (`benches/tank.py`) at band 16 for the gains, the output buffer into 100 fF plus a
kit inverter. The bench loads the tank with the prescaler cell itself, as the loop's whole deck
does, so that the loop's oscillator fit sees the same tank.

The coarse bank was halved (12 fF units in place of 24 fF) and the fixed capacitor raised from
57 to 155 fF, so that the range covers 3.86..4.04 GHz at every corner with about 100 MHz to spare
at its tightest end, and no further: the divider must count right up to 1.05 x fmax
(`notes/divider-range.md`). The table is from the tank bench with the tail on the bias cell
(schematic, 2026-12-28: slow with `signoff sim signoff/wakto.toml tank --corner slow`, ended 08:05,
tt and fast with `-j 2 --corner tt,fast`, ended 08:31, on a copy of the tree whose bias cell held
the devices of the cells).

| figure | tt | slow | fast | limit or target |
|---|---|---|---|---|
| fmin (GHz), band 0, fine 0 | 3.659 | 3.682 | 3.609 | at most 3.86 |
| fmax (GHz), band 31, fine 255, dither on | 4.209 | 4.265 | 4.128 | at least 4.04 |
| least band overlap (share of a band) | 0.953 | 0.943 | 0.964 | at least 0.3334 |
| code sense (1 = every band and fine bit goes up) | 1 | 1 | 1 | 1 |
| mean coarse step (MHz) | 9.97 | 11.40 | 8.37 | about 10 |
| Kf (MHz a fine unit) | 0.84 | 0.79 | 0.91 | 1.0 +-30 % |
| dither unit (MHz), band 31 | 1.07 | 1.00 | 1.15 |  |
| Kvp (MHz/V) at vh = 0.6 V | 103.2 | 108.2 | 100.1 | about 100 |
| coarse step ratios b1..b4 | 2.01..2.06 | 2.01..2.07 | 2.01..2.05 | 2.0 +-10 % |
| fine step ratios b1..b7 | 1.97..2.03 | 1.98..2.03 | 1.97..2.03 | 2.0 +-10 % |
| clk_out duty (%) | 50.7 | 52.8 | 50.3 | 45..55 |
| least differential swing over the band runs (V peak) | 1.008 | 0.818 | 1.140 | at least 0.8 |
| tail reference from the bias cell (uA) | 115.1 | 117.0 | 119.4 |  |
| core (mW) | 2.68 | 2.02 | 3.49 | about 4 |
| bias cell, whole (mW) | 0.30 | 0.29 | 0.33 | 0.3 |
| output buffer (mW) | 1.90 | 1.49 | 2.18 | about 4 |

Run with `signoff sim signoff/wakto.toml tank --corner tt` (slow, fast), or `make tank
CORNER=slow`. The bench runs 75 decks of 16 cycles, four at a time; its CPU-minutes at each corner
in the whole run are in doc/notes/ci-time.md.

The least swing at the slow corner is 0.818 V, in band 0 at 125 C, where the tank's losses are
highest; it was 0.788 V with a flat 95 uA tail and 0.814 V with a flat 113 uA tail
(doc/notes/oscillator-tail-bias.md).

Each band's fine span (193 MHz in band 0 to 244 MHz in band 31 at tt) is far wider than the band
step of about 10 MHz, so adjacent bands overlap by 0.95 of a band. The band search runs with the
fine code at 128, where bands 0 and 31 sit about 95 and 120 MHz above fmin and below fmax. The
binary step ratios of the coarse bank rise to 2.06 for bit 4 because the frequency is a convex
function of the capacitance removed; each ratio stays within 10 % of 2.

Power is 2.7 mW for the core and 1.9 mW for the output buffer at tt, below the 4 mW budgets; the
whole bias cell takes 0.30 mW. The tank's loss (Q about 8 with the banks, an estimate) makes the swing voltage limited near
2 mA, so more tail current would not raise it (see `doc/notes/vco-tail-headroom.md`).

![Bands at tt](plots/tuning_tt.png)

The same plot at the slow and fast corners is in `plots/tuning_slow.png` and
`plots/tuning_fast.png`.

## Measurement

Each deck starts the tank from `.ic` with +-40 mV about 0.65 V, runs 16 cycles with a step of
5 ps (trap), and takes the frequency from the rising zero crossings of v(tankp)-v(tankn) over the
last 10 cycles. The small imbalance matters because the coil is a DC short (see
`doc/notes/vco-tank-start.md`). At tt a 30-cycle run reads within 0.04 % of a 16-cycle
run and gives the same fine step within 0.01 MHz. The gains are measured at band 16: Kf over the whole fine span, Kvp from
vh = 0.5 V to 0.7 V at fine code 128. The dither step is taken in the top band. The duty is the
share of each clk_out period above vdd/2 over the last 10 cycles at band 16, fine code 128.

`benches/wakto/tank.py` writes the deck (`deck`) and reads the frequency (`frequency`); the loop's
oscillator fit uses the same functions.

Phase noise and the impulse sensitivity function are in doc/jitter.md, and the tank bench at the
crossings of the corners in doc/crossings.md.

## Not done

- No mismatch run: the banks' step ratios are from nominal devices.
