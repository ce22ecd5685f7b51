# Wakto datasheet

Wakto is a 4 GHz clock-generator PLL for a system-on-chip on IHP SG13G2 (sg13_lv devices, 1.2 V,
-40 to 125 C). From a 125 MHz reference it gives 4.000 GHz (N = 32) or 3.875 GHz (N = 31) with a
loop bandwidth of about 2 MHz. The loop is hybrid: a sampled analog proportional path (a
source-switched charge pump onto a sampling capacitor, moved by bottom-plate sampling onto the hold
node of a varactor) sets the bandwidth, and a digital integral path (bang-bang sign, accumulator and
first-order sigma-delta into a fine capacitor bank) holds the frequency. A controller on the
reference clock starts the loop, calibrates the coarse band and fine code by frequency counts,
tracks, and reports lock, loss of lock and calibration failure through a small register block.

Every figure on this page names the run that made it and says whether it comes from the model
(the real-number loop model around the controller's RTL, with parameters from block simulations at
the corner), the schematic (kit devices with junction areas and estimated wire loads), an extracted
layout, or the routed controller. Random-jitter figures are estimates: ngspice's devices are silent
in transient, and the figure is folded from simulated sensitivities and device noise
(doc/jitter.md).

## Block diagram

See the README's diagram; the blocks and their documents:

| block | what it is | document |
|---|---|---|
| refbuf | reference input buffer | doc/propath.md |
| pfd | tri-state phase-frequency detector | doc/pfd.md |
| bbflop | bang-bang decision flop on fb at the reference edge | doc/pfd.md |
| propath | source-switched pump, Cs, Ch, complementary switches with half-size dummies, non-overlap clock timed from the reference's rising edge | doc/propath.md |
| bias | constant-gm core on rppd, pump reference, vcm | doc/propath.md |
| vco (vco_core, pvar, coarse_unit, fine_unit, outbuf) | LC oscillator, 5-bit coarse bank, 8-bit fine bank with a dither unit, proportional varactor, output buffer | doc/oscillator.md |
| divider (tspc23, counter) | 2/3 prescaler and program/swallow counter, N = 2P + S | doc/divider.md |
| controller | sequencer, searches, integral path and sigma-delta, lock detector, registers | doc/controller.md, doc/integral_path.md, doc/flow.md |

## Ports

| port | dir | meaning |
|---|---|---|
| ref_in | in | reference clock, 125 MHz, high time 40 to 60 % of the period |
| clk_out | out | output clock, 3.875 or 4.000 GHz, buffered from the tank |
| rst_n | in | asynchronous reset of the controller, active low |
| addr[2:0], wdata[7:0], we | in | register port, sampled on the reference's rising edge |
| rdata[7:0] | out | read data of the register at addr |
| locked, lol, calfail | out | copies of the STATUS bits |
| vdd, vss | supply | 1.2 V +-5 % |

## Registers

| addr | name | fields | default |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 ndiv31, 2 manual, 3 pp_off, 4 warm, 6:5 lock_win (32 >> lock_win cycles) | 0 |
| 1 | LOOP | 5:0 ki (integral gain, accumulator LSB a cycle), 7:6 acq (256 >> 2 acq acquisition cycles) | ki 3, acq 0 (256 cycles) |
| 2 | COARSE_SET | 4:0 coarse band in manual mode | 16 |
| 3 | FINE_SET | 7:0 fine code in manual mode | 128 |
| 4 | STATUS | 0 locked, 1 lol (sticky; write 1 to clear, reads leave it), 2 calfail, 6:4 state | |
| 5 | COARSE | 4:0 coarse band in use (read only) | |
| 6 | FINE | 7:0 fine code in use (read only) | |
| 7 | FRAC_SET | 7:0 fraction of the manual fine code, 1/256 step | 0 |

Field by field, with the states and their sequence: doc/controller.md.

## Modes

- **Automatic** (CTRL.manual = 0): enable starts BIAS_WAIT (64 cycles), VCO_START (256 cycles),
  BAND_SEARCH (binary search of the coarse band on 1024-cycle feedback counts, then the nearest of
  the band found and its neighbours), FINE_SEARCH, TRACK (the proportional path on, the integral
  path at KI x64 for the acquisition, then KI). Loss of lock or a change of ndiv31 returns to
  BAND_SEARCH. A target outside every band sets calfail and the controller waits in FAIL.
- **Manual** (CTRL.manual = 1): the codes come from COARSE_SET, FINE_SET and FRAC_SET; the searches
  are skipped and the controller never returns to BAND_SEARCH.
- **Warm start** (CTRL.warm = 1): BIAS_WAIT and VCO_START are skipped.
- **Open loop** (CTRL.pp_off = 1): the proportional path is held off in TRACK, for measurement.

## Operating range

| quantity | range | how it is covered |
|---|---|---|
| supply | 1.14 to 1.26 V | corners slow (1.14 V) and fast (1.26 V) |
| junction temperature | -40 to 125 C | slow at 125 C, fast at -40 C; the model bench's blocks at -40, 27 and 125 C at every corner |
| process | tt, ss, ff; passives typical, wcs, bcs | the three corners; the four crossings of transistor and passive corners in doc/crossings.md |
| reference | 125 MHz, high time 40 to 60 % | the phases bench at 40, 50 and 60 % (doc/propath.md); the controller's constraints at 40 % (doc/flow.md) |
| divide ratio | 31 and 32 | every loop figure at both |
| output | 3.875 and 4.000 GHz; tuning range in the table below | tank bench |

## Figures at each corner

The table below is written by `scripts/datasheet.py` from the values of one sign-off run, row by
row as the limits give them. Where a corner has several values (both divide ratios, both ramp
directions, mismatch samples) it gives their range. Corners: tt (1.2 V, 27 C); slow (ss, 1.14 V,
125 C, passives wcs); fast (ff, 1.26 V, -40 C, passives bcs). Rows listed in signoff/pending are
open there with their reasons.

<!-- figures: generated by scripts/datasheet.py; do not edit by hand -->
<!-- end of generated figures -->

## Power by block

Schematic figures at tt from the block benches (the documents name their runs); the whole IP's
figure is the loop bench's power row in the table above.

| block | power at tt | source |
|---|---|---|
| oscillator core and its bias leg | 2.7 mW | doc/oscillator.md |
| output buffer | 1.9 mW | doc/oscillator.md |
| divider (tspc23 and counter), N = 32 | 1.74 mW | doc/divider.md |
| proportional path | 0.27 mW | doc/propath.md |
| reference buffer | 0.02 mW | doc/propath.md |
| controller | 3.8 mW at slow, 5.8 mW at fast (vectorless estimate of the routed block, default activity, not a workload) | doc/flow.md |

## Area

| block | area | kind |
|---|---|---|
| controller | 288 x 288 um die (82,961 um2); 2519 standard cells, 39,588 um2 | routed layout (doc/flow.md) |
| proportional path | not drawn yet | listed in signoff/pending (propath_layout) |
| other analog blocks | not drawn; no area is claimed for them | |

## Plots

- Tuning curves: doc/plots/tuning_tt.png, tuning_slow.png, tuning_fast.png (schematic).
- Lock transient: doc/plots/lock_tt.png (settling run: schematic blocks with the behavioural oscillator; model beside it).
- Phase noise by source: doc/plots/phase_noise_tt.png (estimate, model with schematic block figures).
- Layout: doc/plots/controller_layout.png (routed controller).
