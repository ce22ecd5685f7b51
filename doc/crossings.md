# Crossings

Sign-off holds every row at three corners (tt; slow: ss, 1.14 V, 125 C, passives wcs; fast: ff,
1.26 V, -40 C, passives bcs). The specification's ranges also allow their crossings, so each
block's shortest bench was run once at four more corners, outside CI, with
`signoff sim benches/crossings.toml BENCH --corner NAME`:

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| ss_passive_bcs | ss | 1.14 V | 125 C | bcs |
| ff_passive_wcs | ff | 1.26 V | -40 C | wcs |

Every figure here is schematic. The bias, phases, transfer, bbflop and pfd runs were made on
commit e7d322b on 2026-12-22 (one ngspice at a time). The divider ran at slow_cold and
fast_hot_low with the oscillator's earlier range (doc/divider.md) and at the two passive crossings
on commit ddfacf5 (`--at fin=3.6e9,4.0e9,4.5e9`, the narrowed range).

## Results

| bench | figure | slow_cold | fast_hot_low | ss_passive_bcs | ff_passive_wcs | row |
|---|---|---|---|---|---|---|
| bias | iref_ua (18..22) | 18.67 | 21.48 | **24.61** | **16.11** | pump_reference |
| bias | vcm_v | 0.571 | 0.574 | 0.572 | 0.632 | |
| phases | phit_ns (>= 1.2) | 1.38 | 2.45 | 1.89 | 2.26 | transfer_width |
| phases | least gap_ns (>= 0.25) | 0.66 | 0.38 | 0.52 | 0.38 | phase_gaps |
| transfer | vh step at +100 / -100 ps (mV) | 14.1 / -14.4 | 25.3 / -20.7 | 24.4 / -24.7 | 18.4 / -14.0 | |
| transfer | hold pole (+100 / -100 ps) | **0.89 / 0.97** | 0.36 / 0.40 | 0.55 / 0.59 | 0.34 / 0.38 | |
| transfer | offset_mv | 3.26 | 2.92 | -0.23 | 2.95 | |
| bbflop | resolved at +-1 ps | 1 | 1 | 1 | 1 | bbflop_resolution |
| bbflop | clkq_ns (<= 3.5) | 0.77 | 0.45 | 0.72 | 0.35 | bbflop_clock_to_q |
| bbflop | threshold_ps | 0.16 | 0.02 | 0.04 | 0.04 | |
| pfd | reset_ps | 362 | 243 | 373 | 192 | |
| pfd | updn_skew_ps | 0.00 | 0.00 | 0.00 | 0.00 | |
| divider | ratio_error at 3.6 GHz, N = 32 / 31 | 0 / **no fb** | 0 / 0 | **no fb / 2** | 0 / 0 | divider_range |
| divider | ratio_error at 4.0 GHz | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | divider_ratio |
| divider | ratio_error at 4.5 GHz | 0 / 0 | 0 / 0 | **0 / 1** | 0 / 0 | divider_range |

## Findings

- The pump reference leaves its 18..22 uA window where the passives cross the transistors:
  24.6 uA with ss transistors and bcs passives, 16.1 uA with ff transistors and wcs passives. The
  constant-gm core sets its current by the rppd resistor, and the PTAT/CTAT sum flattens only the
  temperature. Together with Cs, which moves the same way as the resistor, the loop gain k moves
  by about x1.35 and x0.75 there, which takes the bandwidth towards the edges of 1.4..2.8 MHz.
  The mend is the plan's fallback, a 3-bit pump setting chosen by the controller from counts at
  two forced vh values (loop-gain calibration). It is not built; the case stands in
  `signoff/pending` as crossing_pump_reference.
- At slow_cold the proportional path's mid-rail switches are weak (R9), and the hold pole reaches
  0.89 to 0.97: the proportional path nearly integrates. The redrawn block mends it with the
  layout; the case stands in `signoff/pending` as crossing_propath_cold.
- The divider fails where its transistors are slow: at 3.6 GHz with slow transistors (both
  slow crossings) and at 4.5 GHz with slow transistors and fast passives, the same race of the mc
  path with the prescaler that the slow corner shows (doc/notes/divider-range.md). It stands in
  `signoff/pending` under the row divider_range.
- The phases, the bang-bang flop and the detector hold their rows at every crossing.
