# Proportional path, bias and reference buffer

The proportional path turns each reference cycle's phase error into a step on the hold node vh of
the proportional varactor. A source-switched charge pump dumps the detector's up and dn pulses onto
a sampling capacitor, and a transfer phase then joins that capacitor's top plate to the hold
capacitor Ch while its bottom plate sits on vcm, so that the two share charge. There are two
sampling capacitors, Cs_a and Cs_b, each in a half of its own with its pump-side, transfer,
bottom-plate and reset switches. They take turns a reference cycle each: while one samples and
transfers, the other is reset, plate to plate, for about 7.5 ns.

Every boundary is timed from the reference's rising edge. A true single-phase flop clocked by ref
(D tied high) raises a frame f, which an rppd-cmim RC into a Schmitt trigger clears a time W
later (about 4.0 ns at tt). refd, an RC and Schmitt delay of f's rise (about 1.0 ns after the edge
at tt), ends the pulse window, and gap cells give refd2, refd3 and a short copy rx. A
nine-transistor true single-phase toggle clocked by the fall of f selects the half for the next
cycle, and a gap-cell copy of it (ud) must agree before a half is
selected. The reference's falling edge moves nothing, so any duty from 40 to 60 % is accepted.

| window | selected half | other half | pump output |
|---|---|---|---|
| from the selection (W + gap of the cycle before) to refd2 | phiP: top plate to the pump; bottom plate on vcm until refd | phiR | on the selected half |
| refd to refd3 | bottom plate open, then (refd2) the top plate leaves the pump | phiR; its bottom plate floats with the other's | dump switch to vcm from refd2 |
| refd3 to W | phiT: top plate to vh, bottom plate on vcm | phiR | dump switch to vcm |
| W to the next selection | both switches open, the bottom plate on vcm | phiR ends as the toggle flips | dump switch to vcm |

Each half therefore runs P, T and R over two cycles, and exactly one pump phase is open across
each reference edge. The figures below are schematic (kit devices with junction areas and the wire
loads that the first drawing of the block measured). Nothing here is drawn or extracted.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| refbuf | ref_in | in | 125 MHz reference from the pad or clock tree |
| refbuf | ref | out | buffered reference to pfd, bbflop, propath and the controller |
| propath | up, upb | in | detector's up pulse (ref leads) and its complement; upb drives the PMOS source switch |
| propath | dn, dnb | in | detector's dn pulse and its complement; dn drives the NMOS source switch |
| propath | ref | in | buffered reference; its rising edge times every phase |
| propath | en | in | high: pump and transfer active; low: pump off, vh held at vcm |
| propath | vcm | in | 0.6 V reference from the bias cell |
| propath | vh | out | hold node, to the proportional varactor |
| propath | ibias | in | 20 uA from the bias cell into an NMOS diode |
| bias | en | in | high: bias on; low: all currents off |
| bias | ibias_cp | out | 20 uA sourced into propath's ibias diode |
| bias | ibias_vco | out | about 100 uA sourced into the oscillator's tail diode |
| bias | vcm | out | vdd/2 from an rppd divider (1.5 kohm Thevenin) with 4 pF of cmim decap |

## Design

- Pump: Icp is ten copies (m=10) of a unit source, switch and enable device on each side, mirrored
  from the 20 uA diode, 200 uA in all. A replica pump of one unit a side with both sources on and an
  OTA that holds its midpoint at vcm sets the PMOS gate, so up equals dn at vs = vcm at every corner.
  The pump was eight copies until the two halves came in: a complete reset removed the memory that
  the single capacitor's short reset had added to the loop gain, and the bandwidth at slow would
  have fallen under its 1.4 MHz floor.
- After each pulse the source nodes sp and sn drift back through their current sources, and that
  charge reaches the pump output. A 40 fF cmim on sn makes the dn tail carry as much as the up tail,
  so the reset pulse that the detector puts on both sides leaves no step on vh
  (doc/notes/propath-offset.md).
- Cs is 0.40 pF as a transfer sees it in each half (0.33 pF of cmim with the switch junctions and
  30 fF of wire on its top plate) and Ch about 0.2 pF with both halves' transfer switches, 17 fF of
  wire and the varactor, so that the hold pole a = Ch/(Cs + Ch) stays near 1/3.
- Switches are complementary. The transfer switch carries half-size dummies on both sides, and each
  phase has a complementary driver. The PMOS that switch
  Cs sit in n-wells on vcm, so they have no body effect at mid-rail (doc/notes/propath-cold-slow-switches.md);
  the pump-side PMOS keeps its well on vdd.
- The bottom plate opens at refd, before the top plate leaves the pump at refd2, and closes again at
  refd3 with the transfer, so at the end of phiT the hold-node switch always opens first
  (doc/notes/propath-transfer-order.md).
- phiR shorts the two plates while the bottom plate sits on vcm, so a reset moves no net charge into
  vcm. It runs from the next half's selection until the toggle flips again, about 7.5 ns, and its
  16 um and 24 um pair empties Cs (the transfer bench's reading of each half's capacitor after its
  reset follows what it held by 0.05 to 0.19 %, doc/notes/propath-remnant.md).
- Each half's pump and transfer phases are one NAND of its selection (sela = u and ud, selb = not
  u and not ud) and a window: x for the pump (closed from refd2 until rx falls, a short gap after
  refd does at W) and w3 = f and refd3 for the transfer; its reset is the other half's selection,
  and the dump switch is on while neither pump phase is. The toggle flips at the fall of f and ud
  follows one gap later, so no term of any phase changes at the reference edge, where f rises
  while refd2, refd3 and rx are low. x stays closed after W until the half that has just
  transferred is deselected, so its pump phase cannot open for an instant there
  (doc/notes/propath-halves-clock.md).
- One bottom-plate phase, bo = refd and not refd3, serves both halves: the half in reset has its
  plates shorted and touches neither pout nor vh, so its bottom plate may float with the other's.
- Drivers: the transfer switches' drivers have a cross-coupled pair that pulls their two outputs'
  crossings into line; the pump, reset, bottom-plate and dump drivers take qb from one inverter and
  q from two, since their edges land while vh is cut off from them. An active-low phase enters its
  driver with the outputs swapped.
- The frame flop and the toggle are the cell's own true single-phase flops with weak keepers on
  their outputs (18 and 15 MOS with their inverters, against 34 for the kit's sg13g2_dfrbp_1): the
  frame's reset pulls its precharge node low, its evaluation node high and its output low whatever
  level ref has, so a reference still high after W cannot set it again. The cell holds 221 MOS,
  against 178 for the single capacitor, 344 for the first two-half cell and 279 for the second; each
  time point of a settling run costs 1.08 times the single capacitor's, against 1.41 with the kit
  flops (doc/notes/propath-halves-clock.md).
- The bias is a constant-gm core on rppd plus a threshold-referenced branch (Vgs/R); the pump
  reference sums a rising and a falling share and stays within 4 % from -40 to 125 C. Its vcm
  divider settles a kick from the switches within about four cycles.

## Phase windows (phases bench)

`signoff sim signoff/wakto.toml phases --corner tt,slow,fast` with the rows' duties of 40, 50 and
60 % (schematic, 2026-12-27 02:17, the cell in this tree). Times are at mid-supply from the
rising edge of ref; each half gives its own figures, and the table gives the smaller of the two
and the least over the three duties. At 40 and 60 % the frame W moved from 50 % by up to 0.09 ns
(slow), as the Schmitt trigger on the frame's RC tripped that much apart, and phiT and the lead
with it; every other figure moved by under 0.01 ns, and ref's high time read 40.0, 50.0 and 60.0 %
(ref_duty_pct).

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| refd after the edge (ns) | 0.99 | 1.39 | 0.71 | |
| frame W (ns) | 3.97 | 5.00 | 3.09 | |
| phiT (ns) | 1.90 | 2.10 | 1.60 | transfer_width, at least 1.2 |
| phiP open before the edge (ns) | 2.82 | 1.30 | 4.07 | phip_lead, at least 0.4 |
| bottom plates open to pump phase closed (ns) | 0.49 | 0.69 | 0.36 | phase_gaps, at least 0.25 |
| pump phase closed to transfer (ns) | 0.64 | 0.90 | 0.47 | phase_gaps |
| transfer to reset (ns) | 0.38 | 0.52 | 0.29 | phase_gaps |
| reset to the next pump phase (ns) | 0.42 | 0.59 | 0.31 | phase_gaps |
| one pump phase closed to the other's opening at pout (ns) | 3.05 | 3.71 | 2.43 | phase_gaps |
| one transfer to the other's at vh (ns) | 6.01 | 5.78 | 6.40 | phase_gaps |
| bottom plates open (ns) | 0.75 | 1.04 | 0.55 | |
| phiR (ns) | 7.53 | 7.37 | 7.65 | |
| one pump phase across each edge | 1 | 1 | 1 | one_phip, at least 1 |
| propath power at 50 % (uW) | 492 | 449 | 544 | |
| refbuf power (uW) | 19 | 17 | 22 | |
| ref rise 20-80 % (ps) | 60 | 90 | 42 | |
| vh peak-to-peak, no pulse (mV) | 20.5 | 16.3 | 22.6 | |

The transfer-to-reset and reset-to-pump gaps differ by about 0.15 to 0.2 ns between the halves:
the toggle's second output is one inverter behind its first, and one half's reset starts from each.
The slow corner's short lead and the fast corner's short phiT are the two ends that the frame W
is set between: W spreads 1.62 times from fast to slow, and the chain around it about as much. The
cell draws about 1.8 times the single capacitor's 272 uW at tt, mostly the drivers into the drawn
clock trunks (60 to 120 fF each). The crossings are in doc/crossings.md.

The one_phip figure samples both pump phases at 0.4 ns before each reference edge of cycles 2 to
8, at the edge, 50 ps before refd ends the pulse window and 50 ps before refd2 ends the pump phase.
The planted case tests/faults/toggle_on_reference_edge.patch clocks the toggle by the frame's rise,
at the reference edge, and gives one_phip 0 at tt at every duty, with phiP's lead -1.51 to -1.37 ns
(hand run on a copy, `--corner tt`, 2026-12-27 00:50; doc/notes/propath-one-phip-window.md). The
planted gap case (the transfer window from refd2) gives a pump-to-transfer gap of 0.27 ns at tt, 0.39 ns at slow and
0.20 ns at fast (hand runs on a copy, 00:53 to 00:58): since the light drivers close the pump phase
one inverter sooner, a transfer from refd2 follows it by more than a gate delay, and the row catches
the case at the fast corner only.

Pump currents of the eight-unit pump before the two halves (a hand-run DC sweep, since retired, of
the pump output on a copy of the cell with that node brought out as a port; no bench runs this
sweep now, and the ten-unit pump has not been swept):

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

Charge transfer (`signoff sim signoff/wakto.toml transfer --corner tt,slow,fast`, which the rows
run at -40 C and 125 C; schematic, 2026-12-27 02:17 to 02:25, the cell in this tree): the
detector's pulses as a tri-state detector makes them (both end 200 ps after the lagging edge), one
error every fourth cycle from cycle 8 after zero-error pulses in cycles 2 to 4, so every case lands
on the same half. vh is read as it stands, as the varactor sees it, 0.5 ns before the reference
edge, before the next, one cycle later and two cycles later (a read from vcm takes in vcm's kick
at a reset's start, doc/notes/propath-remnant.md). offset_mv is the step at zero error, hold_pole the part of the +-100 ps
steps left one cycle later, and remnant_pct what is left two cycles later beyond the hold pole's
a^2, as a share of the step.

| corner, temperature | -300 ps | -100 ps | 0 (offset) | +100 ps | +300 ps | hold_pole + / - | remnant + / - (%) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | -71.4 | -22.1 | 2.6 | 25.0 | 70.1 | 0.356 / 0.391 | 1.54 / 2.73 |
| tt, 125 C | -72.7 | -23.4 | 1.8 | 25.8 | 71.8 | 0.356 / 0.401 | 2.01 / 2.19 |
| slow, -40 C | -64.7 | -21.4 | -0.1 | 19.2 | 59.5 | 0.379 / 0.395 | 0.99 / 2.70 |
| slow, 125 C | -63.1 | -22.4 | -0.6 | 20.7 | 60.0 | 0.354 / 0.388 | 2.13 / 2.60 |
| fast, -40 C | -81.4 | -24.2 | 3.9 | 29.7 | 80.3 | 0.365 / 0.398 | 0.99 / 3.11 |
| fast, 125 C | -85.7 | -26.2 | 3.8 | 31.5 | 85.3 | 0.363 / 0.407 | 1.72 / 1.99 |

Steps in mV. The hold pole is 0.35 to 0.41 everywhere, against 1/3 for a whole transfer and reset,
where the single capacitor gave 0.52 / 0.56 at slow and -40 C: the reset now has about 7.5 ns, and
each half's capacitor after it keeps -0.30 to +0.59 % of what it held (reset_kept_pct). The read
of vh as it stands puts the poles about 0.02 above a read from vcm, the part of vh that follows
vcm. The remnant
figure misses its 1 % row at most corners: it reads vh's other memory, the vcm node and the pump's
source nodes, not the reset (doc/notes/propath-remnant.md). The steps are about a fifth larger than
the single capacitor's, with the pump at ten units in place of eight.

transfer_duty (`signoff sim signoff/wakto.toml transfer_duty --corner tt,slow,fast`, whose rows run
at 40 and 60 %, 2026-12-27 02:17 to 02:25) runs two copies of the path side by side with the same detector pulses,
one at the row's duty and one at 50 %, each with its own bias and reference buffer. The steps for
+-100 ps lay within 0.05 % and the hold poles within 0.22 % of the 50 % copy at every corner
(rows transfer_duty_step and transfer_duty_pole, at most 5 %).

The plots below are of the single-capacitor cell, before the two halves; no plot of the two-half cell is made yet.

![phases](plots/propath_phases_tt.png)
![transfer](plots/propath_transfer_tt.png)

Bias bench (`signoff sim signoff/wakto.toml bias --corner tt,slow,fast`, schematic, 2026-12-26
18:59, with the vcm divider at 3 kohm a side):

| figure | tt | slow | fast |
|---|---|---|---|
| iref_ua (18 to 22) | 19.84 | 18.76 | 21.08 |
| ivco_ua | 97.2 | 114.2 | 92.3 |
| vcm_v | 0.601 | 0.571 | 0.632 |
| power_uw (with both loads) | 456 | 437 | 521 |

The divider costs about 0.19 mW more than at 15 kohm a side (272 uW at tt before).

## Reference spur (spur bench)

`signoff sim signoff/wakto.toml spur` (benches/wakto/spur.py): the bias block, the reference and
feedback buffers, the detector and the proportional path, with the varactor on vh biased and coupled
as in the vco level and two sine sources at the tank's measured swing standing for the running tank
at 32 x fref, so that the varactor's 2f0 ripple and Cs's load on it during phiT are in the hold node.
The feedback meets the reference at the detector's inputs (zero error); eight zero-error cycles
bring vh to rest (the hold pole leaves under a thousandth of its start after them, and what is left
of vcm's settling is a drift that the reading takes out), four whole reference periods are read, and the run goes one cycle past them. The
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

On the single-capacitor cell with the fref/2 reading and the locked slow samples (`signoff sim
signoff/wakto.toml spur --corner tt,fast --samples 0` and `--corner slow`, schematic, 2026-12-26
16:06 to 16:14): -69.74 dBc at tt, -69.18 dBc at slow and -59.33 dBc at fast, the fref tone every
time, and -70.83 to -67.97 dBc over ten mismatch samples at slow (row ref_spur_mismatch_slow).

On the cell with two sampling halves in this tree (`signoff sim signoff/wakto.toml spur --corner
tt,slow,fast --samples 0`, schematic, 2026-12-27 03:18 to 03:25):

| figure | tt | slow | fast |
|---|---|---|---|
| ref_spur_dbc (at most -40; stretch -45) | -63.5 | -69.8 | -62.8 |
| fref/2 on vh (uV peak) | 38 | 353 | 903 |
| fref on vh (uV peak) | 1604 | 443 | 1515 |
| Kvp (MHz/V) | 104.4 | 114.2 | 99.9 |
| CPU-minutes a run | 3.1 | 2.8 | 3.4 |

The fref/2 tone is the two halves' difference: the toggle's clock load, which changes with its
state, reaches the frame's RC through the frame flop's output and moves W by a fraction of a
picosecond every other cycle (doc/notes/propath-halves-clock.md). The fref tone follows where in
the tank's cycle the transfer ends, so it moves with W from build to build (667 uV at tt with a
kit flip-flop as the frame, about 1.5 mV with the cell's own).

The ripple at fref is the transfer's spikes and the varactor ripple's shift while Cs hangs on vh
during phiT. In lock the detector sees the balance (1.3 to 2.1 ps, spe bench) with the bang-bang
dither about it: the same deck with +2 and -2 ps in every cycle (hand runs, 23:40, tt) gave -69.86
and -69.79 dBc against -69.92 at zero error. At slow the vcm node still settles (0.27 mV a cycle
in the window, a ratio of about 0.85 a cycle); the linear drift taken out leaves its curvature,
a few percent of the fundamental. The row is judged on the schematic until the block is drawn.

## Run times

CPU-minutes of each bench at each corner, before and after the two halves: doc/notes/ci-time.md.
One thread each, elapsed on a machine with about twice as many runs as cores (2026-12-26 19:20 to
19:35): phases about 40 s a duty, transfer and transfer_duty about 2 to 4 minutes a run, bias about
2 s.

## Open items

- No layout, extraction or mismatch samples of the phases yet; the pump mismatch above is
  systematic only.
- Icp at vcm moves with the pump reference and the mirror (-8 % at slow and +7 % at fast on the
  eight-unit pump), and up and dn part by 6 to 8 % at vcm +- 0.2 V from the sources' output
  resistance; cascodes would cost compliance.
- The remnant row: vh keeps 1.1 to 2.7 % of a lone step two cycles later beyond the hold pole,
  from vcm and the pump's source nodes (doc/notes/propath-remnant.md), listed in signoff/pending.
- The zero-error step is 0 to 4 mV over the corners. It moves with the pump's pulse history, because
  the source nodes recover over tens of ns and each tail depends on where its node starts. The
  transfer bench has no case with pulses in every cycle, as in lock.
- A mismatch between the halves puts a tone at fref/2 on vh, which the spur bench reads with ten
  mismatch samples at tt and at slow.
