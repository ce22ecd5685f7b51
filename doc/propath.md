# Proportional path, bias and reference buffer

The proportional path turns each reference cycle's phase error into a step on the hold node vh of
the proportional varactor. A source-switched charge pump dumps the detector's up and dn pulses onto
the sampling capacitor Cs during phiP. During phiT the top plate of Cs is joined to the hold
capacitor Ch while its bottom plate sits on vcm, so the two share charge. During phiR both plates of
Cs return to vcm. The three phases come from the reference and two RC-timed copies of it (refd and
refd2, each an rppd*cmim RC into a Schmitt trigger) through a ring of three NOR gates with RC gap
delays, so no phase ever overlaps another.

Every figure below is from the schematic (kit devices with junction areas and estimated wire loads).
Nothing here has been drawn or extracted yet, and no mismatch run has been made.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| refbuf | ref_in | in | 125 MHz reference from the pad or clock tree |
| refbuf | ref | out | buffered reference to pfd, bbflop, propath and the controller |
| propath | up, upb | in | detector's up pulse (ref leads) and its complement; upb drives the PMOS source switch |
| propath | dn, dnb | in | detector's dn pulse and its complement; dn drives the NMOS source switch |
| propath | ref | in | buffered reference, times the phases |
| propath | en | in | high: pump and transfer active; low: pump off, vh held at vcm |
| propath | vcm | in | 0.6 V reference from the bias cell |
| propath | vh | out | hold node, to the proportional varactor |
| propath | ibias | in | 20 uA from the bias cell into an NMOS diode |
| bias | en | in | high: bias on; low: all currents off |
| bias | ibias_cp | out | 20 uA sourced into propath's ibias diode |
| bias | ibias_vco | out | about 116 uA at tt sourced into the oscillator's tail diode, from the same two shares as ibias_cp |
| bias | vcm | out | vdd/2 from an rppd divider with 4 pF of cmim decap |

## Design

- Pump: Icp is eight copies (m=8) of a unit source, switch and enable device on each side, mirrored
  from the 20 uA diode. A 1/8 replica pump with both sources on and an OTA that holds its midpoint at
  vcm sets the PMOS gate, so up equals dn at vs = vcm at every corner.
- After each pulse the source nodes sp and sn drift back through their current sources, and that
  charge reaches the pump output. A 32 fF cmim on sn makes the dn tail carry as much as the up tail,
  so the reset pulse that the detector puts on both sides leaves no step on vh
  (doc/notes/propath-offset.md).
- Cs = 0.40 pF and Ch = 0.20 pF as the transfer sees them: 0.33 pF of cmim plus about 70 fF of
  top-plate parasitics, and 0.114 pF of cmim plus about 46 fF of switch parasitics and the varactor's
  40 fF (small-signal AC at 10 MHz: 0.440 pF on the pump output with Cs joined, 0.201 pF on vh;
  doc/notes/propath-parasitic-capacitance.md).
- Switches are complementary. The hold-node switch carries half-size dummies on both sides, and
  each phase has a complementary driver whose two outputs cross mid-rail together.
- At the end of phiP the bottom plate opens first (phipe, then phip). At the end of phiT the hold-node
  switch opens first (phit, then phitl), because a floating bottom plate would carry its switch's
  injection onto vh (doc/notes/propath-transfer-order.md).
- refd lags ref by about 0.9 ns and refd2 by about 1.6 ns at tt, shorter than the plan's 1.6 ns for
  refd, so that phiT keeps 1.2 ns at the slow corner (doc/notes/propath-transfer-window.md).
- The bias is a constant-gm core on rppd plus a threshold-referenced branch (Vgs/R); the pump
  reference sums a rising and a falling share and stays within 4 % from -40 to 125 C; the
  oscillator's tail reference sums the same shares with more of the rising one (x1.23 over the
  range at tt).

## Figures (schematic)

Phases bench (`signoff sim signoff/wakto.toml phases --corner C`). Windows are at mid-supply and
relative to the rising edge of ref.

| figure | tt | slow | fast | slow, -40 C | fast, 125 C, 1.14 V |
|---|---|---|---|---|---|
| phit_ns (at least 1.2) | 2.13 | 1.49 | 2.61 | 1.38 | 2.45 |
| smallest gap_ns (at least 0.25) | 0.47 | 0.64 | 0.34 | 0.66 | 0.38 |
| td_ns / td2_ns | 0.94 / 1.55 | 1.25 / 1.99 | 0.71 / 1.18 | 1.30 / 2.27 | 0.78 / 1.21 |
| phiP starts at (ns) | -1.47 | -0.75 | -2.08 | -0.50 | -1.95 |
| phir_ns | 0.67 | 0.78 | 0.57 | 0.87 | 0.52 |
| dvh_mv, 100 ps up pulse | 41.9 | 31.7 | 49.0 | 15.4 | 52.7 |
| hold_pole (vh decay in the next cycle) | 0.50 | 0.53 | 0.45 | 1.07 | 0.43 |
| vh - vcm with no pulse (mV) | 1.2 | 6.3 | 1.4 | -5.7 | 4.7 |
| vh peak-to-peak, no pulse (mV) | 22.3 | 22.5 | 26.6 | 21.0 | 23.2 |
| propath power (uW) | 272 | 241 | 306 | 241 | 260 |
| refbuf power (uW) | 20 | 18 | 23 | 18 | 19 |
| ref rise 20-80 % (ps) | 61 | 84 | 45 | 73 | 59 |

The tt, slow and fast columns are from the cell with the source-node cap; the two crossing columns
were run before it was added. propath's en rises at 12 ns in the bench, so vh starts from vcm; the hold-node figures are taken
from vcm. The 100 ps pulse carries more than Icp x 100 ps because the source switches add their own
charge at each edge. A hold pole above a = 1/3 is the part of the previous sample that the reset
leaves on Cs: about 25 % at tt and 30 % at the slow corner, where phiR is only 0.6 to 0.8 ns. At the
slow corner taken to -40 C the mid-rail switches are six times weaker than at 125 C (a 1 um NMOS and
1 um PMOS pair is 72 kohm), vh closes only about a third of its error each cycle and had not reached
rest within the run, so the bench's ratio there means nothing.

The peak-to-peak ripple on vh is mostly spikes shorter than 100 ps at the transfer edges; one such
spike of 17 mV for about 50 ps holds 0.2 mV at the reference frequency. The spur bench judges the
fundamental beside the other tones.

Pump currents (a hand-run DC sweep, since retired, of of the pump output on a copy of the cell with
that node brought out as a port, ref held low so that phiP is on and the dump switch off; no bench
runs this sweep now):

| corner | vs | up (uA) | dn (uA) | up - dn |
|---|---|---|---|---|
| tt | vcm - 0.2 V | 159.4 | 150.2 | +6.0 % |
| tt | vcm | 157.3 | 157.6 | -0.2 % |
| tt | vcm + 0.2 V | 153.3 | 163.3 | -6.3 % |
| slow | vcm - 0.2 V | 148.3 | 138.2 | +7.1 % |
| slow | vcm | 146.4 | 146.9 | -0.4 % |
| slow | vcm + 0.2 V | 141.1 | 152.1 | -7.6 % |
| fast | vcm - 0.2 V | 173.6 | 163.5 | +6.0 % |
| fast | vcm | 171.1 | 171.3 | -0.1 % |
| fast | vcm + 0.2 V | 167.2 | 177.6 | -6.1 % |

Charge transfer (`signoff sim signoff/wakto.toml transfer_curve --corner C`, run by hand: the
deck with all seven cases; the table was made by an earlier hand-run script with the same deck).
Row hold_pole reads benches/transfer.sp, which keeps the lead and only the +100 and -100 ps cases,
in cycles 8 and 12 (2026-12-27). The detector's pulses come as a tri-state
detector makes them (both end 200 ps after the lagging edge), one error every fourth cycle from
cycle 8 after zero-error pulses in cycles 2 to 4, vh read from vcm 0.5 ns before the reference edge
and 0.5 ns before the next one. offset_mv is the step at zero error; hold_pole is the part of the
+-100 ps steps left one cycle later.

| corner | -300 | -100 | -50 | 0 (offset_mv) | +50 | +100 | +300 |
|---|---|---|---|---|---|---|---|
| tt, error (ps) | -303 | -103 | -53 | -3 | 47 | 97 | 297 |
| tt, step (mV) | -60.0 | -18.5 | -8.0 | 2.4 | 11.6 | 21.2 | 59.3 |
| slow, error (ps) | -305 | -105 | -55 | -4 | 46 | 96 | 296 |
| slow, step (mV) | -52.1 | -18.0 | -9.2 | -0.5 | 8.3 | 17.1 | 49.4 |
| fast, error (ps) | -302 | -102 | -52 | -2 | 48 | 98 | 298 |
| fast, step (mV) | -69.5 | -20.3 | -8.1 | 4.1 | 14.6 | 25.7 | 69.5 |

| figure | tt | slow | fast |
|---|---|---|---|
| slope over +-300 ps (mV/ps) | 0.199 | 0.169 | 0.232 |
| hold_pole, +100 / -100 ps | 0.39 / 0.42 | 0.46 / 0.50 | 0.35 / 0.39 |

The table is of the cell before its switches were mended for the cold end. With the PMOS that
switch Cs in n-wells on vcm and the phiR pairs twice as wide (doc/notes/propath-cold-slow-switches.md),
the slope is 0.162 mV/ps at slow (125 C) and 0.223 mV/ps at fast (-40 C), and the hold pole is
0.33 to 0.37 at every corner at -40 C and 125 C except slow at -40 C, where it is 0.52 / 0.56
(row hold_pole, at most 0.6; `signoff sim signoff/wakto.toml transfer --corner tt,slow,fast`,
schematic, 2026-12-25 23:16 to 23:21).

The tt slope is 76 % of Icp/Cs x Cs/(Cs+Ch) = 0.262 mV/ps at the measured 157 uA. The pump
output's own 40 fF, dumped every cycle, takes 9 %, and part of each sample leaks into vcm with the
reset; the loop model must use the measured transfer. The zero-error step came down from about
11 mV with the source-node charge match (doc/notes/propath-offset.md) but still exceeds 2 mV at tt
and fast. The hold pole with pulses on both sides is 0.35 to 0.50; the phases bench's planted pulse
on up alone reads higher because the up tail is not balanced there.

![phases](plots/propath_phases_tt.png)
![transfer](plots/propath_transfer_tt.png)

Bias bench (`signoff sim signoff/wakto.toml bias --corner C`; the two crossings with
`signoff sim benches/crossings.toml bias`, slow_cold and fast_hot_low, and tt with `--at
temp=-40,125`; schematic, 2026-12-28, the cell whose oscillator tail sums two shares):

| figure | tt | slow | fast | slow, -40 C | fast, 125 C, 1.14 V | tt, -40 C | tt, 125 C |
|---|---|---|---|---|---|---|---|
| iref_ua (18 to 22) | 19.84 | 18.84 | 21.23 | 19.02 | 21.59 | 20.03 | 20.42 |
| ivco_ua | 115.8 | 118.3 | 120.5 | 99.8 | 146.7 | 108.8 | 133.4 |
| vcm_v | 0.602 | 0.572 | 0.632 | 0.571 | 0.574 | 0.601 | 0.603 |
| power_uw (with both loads) | 288 | 287 | 327 | 234 | 365 | 272 | 345 |

## Reference spur (spur bench)

`signoff sim signoff/wakto.toml spur` (benches/wakto/spur.py): the bias block, the reference and
feedback buffers, the detector and the proportional path, with the varactor on vh biased and coupled
as in the vco level and two sine sources at the tank's measured swing standing for the running tank
at 32 x fref, so that the varactor's 2f0 ripple and Cs's load on it during phiT are in the hold node.
The feedback meets the reference at the detector's inputs (zero error); sixteen zero-error cycles
bring vh to rest, four whole reference periods are read, and the run goes one cycle past them. The
window holds an even number of periods, so that a hold node that alternates from cycle to cycle, a
tone at fref/2 such as two sampling capacitors taking turns would make from their charge
difference, is read whole; an odd window fails.
vh's remaining drift is the slope of the means of pairs of periods, which neither the alternation
nor a harmonic moves, and is taken out before the transform. The tones at m fref/2, m = 1..16
(fref/2, fref, 3 fref/2 .. 8 fref), are read from the transform, and each is taken to a sideband at
its own offset f through Kvp from the bench's own tank runs at vcm +- 0.1 V: 20 log10(Kvp V / (2 f)).
The same ripple is 6 dB more of a spur at fref/2 than at fref: -40 dBc is 12.5 mV of fref/2 against
25 mV of fref at 100 MHz/V. ref_spur_dbc is the largest tone, spur_tone_mhz its frequency, and
ripple_half_uv and ripple_fund_uv the fref/2 and fref amplitudes on vh. tests/test_spur.py checks
the conversion (25 mV at fref and 12.5 mV at fref/2 through 100 MHz/V are -40 dBc), the reading of
known harmonics through a 2f0 ripple and a drift with no fref/2 tone from them, an alternating
cosine and a +-6 mV square at fref/2 under a drift (4/pi x 6 mV, -44.28 dBc), a halved ripple
(-6 dB), the largest tone in both orders (fref/2 the larger spur from the smaller ripple, and the
reverse), odd windows, and missing or garbled records.

Runs of 2026-12-24, 23:25 to 23:55, schematic (`--corner tt`, `--corner slow,fast`, `--corner tt
--samples 10`), before the bench read the fref/2 tone (R28); the harmonics there are those of fref:

| figure | tt | slow | fast | tt, 10 mismatch samples |
|---|---|---|---|---|
| ref_spur_dbc (at most -40; stretch -45) | -69.9 | -70.8 | -61.1 | -72.5 to -66.7 |
| fundamental on vh (uV peak) | 765 | 631 | 2208 | 566 to 1124 |
| worst harmonic | 1 | 1 | 1 | 1 |
| Kvp (MHz/V) | 104.3 | 114.1 | 99.9 | 102.4 to 105.2 |
| vh rest from vcm (mV) / drift in the window (uV a cycle) | -4.9 / -2.3 | -12.8 / -271 | -4.5 / +4.5 | |
| CPU-minutes a run | 2.2 | 2.1 | 3.0 | about 2.2 each |

With the fref/2 reading and the locked slow samples (`signoff sim signoff/wakto.toml spur --corner
tt,fast --samples 0` and `--corner slow`, schematic, 2026-12-26 16:06 to 16:14): -69.74 dBc at tt,
-69.18 dBc at slow and -59.33 dBc at fast, the fref tone every time, and -70.83 to -67.97 dBc over
ten mismatch samples at slow (row ref_spur_mismatch_slow).

The ripple at fref is the transfer's spikes and the varactor ripple's shift while Cs hangs on vh
during phiT. In lock the detector sees the balance (1.3 to 2.1 ps, spe bench) with the bang-bang
dither about it: the same deck with +2 and -2 ps in every cycle (hand runs, 23:40, tt) gave -69.86
and -69.79 dBc against -69.92 at zero error. At slow the vcm node still settles (0.27 mV a cycle
in the window, a ratio of about 0.85 a cycle); the linear drift taken out leaves its curvature,
a few percent of the fundamental. The row is judged on the schematic until the block is drawn.

## Run times

One thread each: phases 36 to 42 s a corner, bias about 1 s, transfer 150 to 170 s and the pump
sweep about 2 s (hand runs).

## Open items

- No layout, extraction or mismatch samples yet; the pump mismatch above is systematic only.
- Icp at vcm moves -8 % (slow) to +7 % (fast) with the pump reference and the mirror, and up and dn
  part by 6 to 8 % at vcm +- 0.2 V from the sources' output resistance; cascodes would cost compliance.
- phiR is 0.52 to 0.87 ns. With the reset pairs twice as wide the hold pole is 0.33 to 0.37 against
  1/3 at every corner and end but slow at -40 C (0.52 / 0.56), where the reset is still short.
- The zero-error step is 2.4 mV at tt, -0.5 mV at slow and 4.1 mV at fast. It moves by 2 to 5 mV
  with the pump's pulse history (the first pulse after enable differs from later ones), because the
  source nodes recover over tens of ns and each tail depends on where its node starts. The transfer
  bench has no case with pulses in every cycle yet, as in lock.
- The phases end phiT and start phiR on the reference's falling edge, so the accepted reference duty
  is 50 % (doc/notes/propath-rising-edge.md).
