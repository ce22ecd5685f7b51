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
| propath | source-switched pump, Cs, Ch, complementary switches with half-size dummies (the PMOS that meet Cs in n-wells on vcm), non-overlap clock from the reference and two RC-timed copies of it | doc/propath.md |
| bias | constant-gm core on rppd, pump reference, vcm | doc/propath.md |
| vco (vco_core, pvar, coarse_unit, fine_unit, outbuf) | LC oscillator, 5-bit coarse bank, 8-bit fine bank with a dither unit, proportional varactor, output buffer | doc/oscillator.md |
| divider (tspc23, counter) | 2/3 prescaler and program/swallow counter, N = 2P + S | doc/divider.md |
| controller | sequencer, searches, integral path and sigma-delta, lock detector, registers | doc/controller.md, doc/integral_path.md, doc/flow.md |

## Ports

| port | dir | meaning |
|---|---|---|
| ref_in | in | reference clock, 125 MHz, high time 50 % of the period (see the operating range) |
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
| reference | 125 MHz, high time 50 % | the phases end phiT and start phiR on the reference's falling edge, so the accepted duty is 50 %: a 45 % reference takes phiT under its 1.2 ns row at slow; the timing from the rising edge that would accept 40 to 60 % is listed in signoff/pending (propath_rising_edge); the controller's constraints already hold at 40 % (doc/flow.md) |
| divide ratio | 31 and 32 | every loop figure at both |
| output | 3.875 and 4.000 GHz; tuning range in the table below | tank bench |

## Figures at each corner

The table below is written by `scripts/datasheet.py` from the values of one sign-off run, row by
row as the limits give them. Where a corner has several values (both divide ratios, both ramp
directions, mismatch samples) it gives their range. Corners: tt (1.2 V, 27 C); slow (ss, 1.14 V,
125 C, passives wcs); fast (ff, 1.26 V, -40 C, passives bcs). Rows listed in signoff/pending are
open there with their reasons.

The rows lock, model_agreement and tencycle_model moved against the run of 82bcea6 when the loop
bench's comparison model took the proportional path from decks with the varactor still;
doc/notes/loop-model-varactor-swing.md gives both values of each. Since 9aa0459 the lock windows
run from the start of tracking and the settling run ends 100 cycles after lock, so lock and
lock_typical read those 100 cycles (doc/notes/lock-in-acquisition.md gives both values).

<!-- figures: generated by scripts/datasheet.py; do not edit by hand -->

Figures of the fresh-clone .ci/run of 2fd2623 (2026-12-28, started 08:34, SIGNOFF PASS).

| row | limit | tt | slow | fast | kind | what it judges |
|---|---|---|---|---|---|---|
| tuning_low | <= 3.86 GHz | 3.659 | 3.682 | 3.608 | schematic | lowest frequency reached: lowest coarse band, fine bank at its low end |
| tuning_high | >= 4.04 GHz | 4.209 | 4.265 | 4.128 | schematic | highest frequency reached: highest coarse band, fine bank at its high end |
| band_overlap | >= 0.3334 | 0.9529 | 0.9427 | 0.9638 | schematic | least overlap of adjacent coarse bands, as a share of the narrower band (at least a third) |
| static_phase_error | -20 .. 20 ps | 1.165 | 2.023 | 1.055 | schematic | reference-to-feedback skew at the loop's balance point, before trim; fb comes from a kit sg13g2_buf_4 in the deck, not from the counter's output stage |
| static_phase_error_mismatch | -20 .. 20 ps | -1.419 .. 3.902, 10 samples | - | - | schematic | the same with mismatch, fixed seeds, before trim; fb comes from a kit sg13g2_buf_4 in the deck, not from the counter's output stage |
| bandwidth | 1.4 .. 2.8 MHz | 1.599 .. 1.788 | 1.525 .. 1.744 | 1.727 .. 1.945 | model | closed-loop -3 dB bandwidth of the reference-to-output phase transfer, both divide ratios |
| peaking | <= 1.5 dB | 0.553 .. 0.9517 | 0.6067 .. 0.9565 | 0.5704 .. 0.8628 | model | peaking of the same transfer, both divide ratios |
| ramp_lock | <= 0 | 0 | 0 | 0 | model | loss-of-lock flags raised during the 2 ms ramp over -40..125 C, after band search at either end |
| ramp_fine_low | >= 5 % | 34.12 .. 52.16 | 27.06 .. 55.29 | 44.31 .. 51.37 | model | lowest fine code during each ramp, as a share of the fine span |
| ramp_fine_high | <= 95 % | 49.41 .. 65.1 | 49.8 .. 74.12 | 50.2 .. 56.86 | model | highest fine code during each ramp, as a share of the fine span |
| calibration_failure | >= 1 | 1 | 1 | 1 | model | a reference that no coarse band reaches raises the calibration-failure flag |
| jitter | <= 1.5 ps | 0.4581 .. 0.4792 | - | - | model, estimate | integrated jitter 10 kHz to 40 MHz, rms, an estimate from simulated sensitivities and device noise |
| jitter_stretch | <= 1.2 ps (stretch) | 0.4581 .. 0.4792 | - | - | model, estimate | stretch goal for the same estimate |
| ref_spur | <= -40 dBc | -69.65 | -69.13 | -59.06 | schematic | spur at the reference offset from the hold-node ripple and the oscillator's proportional gain |
| ref_spur_mismatch | <= -40 dBc | -78.49 .. -64.65, 10 samples | - | - | schematic | the same with mismatch, fixed seeds |
| ref_spur_mismatch_slow | <= -40 dBc | - | -72.03 .. -67.62, 10 samples | - | schematic | the same with mismatch at the slow corner, where the specification binds every row on the extracted block |
| ref_spur_stretch | <= -45 dBc (stretch) | -69.65 | -69.13 | -59.06 | schematic | stretch goal for the reference spur |
| power | <= 30 mW | 7.18 .. 7.208 | - | - | schematic | supply power of every analog block, whole transistor deck in lock |
| lock_typical | <= 20 ps | 2.883 .. 3.653 | - | - | schematic | largest reference-to-feedback phase error over the last 100 reference cycles of the settling run |
| lock | <= 20 ps | 2.883 .. 3.653 | 4.773 .. 4.843 | 3.638 .. 4.382 | schematic | the same at every corner |
| count_typical | <= 0 | 0 | - | - | schematic | ten-cycle run on transistors alone: largest difference between oscillator cycles per divider cycle and the ratio |
| count | <= 0 | 0 | 0 | 0 | schematic | the same at every corner |
| correction_typical | >= 1 | 1 | - | - | schematic | ten-cycle run on transistors alone: 1 where the loop corrects a planted phase error in the right direction |
| correction | >= 1 | 1 | 1 | 1 | schematic | the same at every corner |
| lock_flag | >= 1 | 1 | 1 | 1 | schematic | the controller's lock detector is set, with no loss-of-lock flag, at the end of the settling run |
| model_agreement | <= 20 % | 9.19 .. 9.453 | 11.38 .. 11.4 | 7.045 .. 7.702 | schematic | largest difference between the model's and the settling run's response to a phase step, as a share of the step |
| logic_bench | <= 0 | 0 | - | - | model | self-checking bench around the model, calibration-failure case included |
| logic_reset | <= 0 | 0 | - | - | model | outputs that are unknown after reset in Icarus |
| flow_setup | >= 0 ns | 0.7824 | - | - | routed layout | worst setup slack of the routed controller, slow corner, 5 % derate |
| flow_hold | >= 0 ns | 0.0593 | - | - | routed layout | worst hold slack of the routed controller, fast corner, 5 % derate |
| flow_drc | <= 0 | 0 | - | - | routed layout | violations left after detailed routing and in the kit's DRC deck |
| flow_derate | >= 5 % | 5 | - | - | routed layout | on-chip-variation derate applied in the timing of the routed controller |
| divider_ratio | <= 0 | 0 | 0 | 0 | schematic | largest difference between oscillator cycles per feedback cycle and the ratio, N = 31 and 32, at 4.0 GHz and at the plan's 4.3 GHz worst case |
| divider_range | <= 0 | 0 | 0 | 0 | schematic | the same ratio error at the bottom of the narrowest tuning range (3.6 GHz) and at 1.05 times the highest fmax of any corner (4.485 GHz), N = 31 and 32 |
| divider_temperature | <= 0 | - | 0 | - | schematic | the same ratio error, N = 31 and 32, at the two lock frequencies 3.875 and 4.000 GHz over the junction range at ss, 1.14 V, passives wcs, driven at 0.8 V peak differential, the tank bench's least swing at slow |
| feedback_duty | 40 .. 60 % | 48.42 .. 50.03 | 48.42 .. 50.03 | 48.41 .. 50.02 | schematic | feedback high time as a share of its period at 4 GHz, so that the bang-bang flop samples a level near the middle |
| transfer_width | >= 1.2 ns | 2.132 | 1.489 | 2.609 | schematic | width of the charge-transfer phase |
| hold_pole | <= 0.6 | 0.316 .. 0.3655 | 0.3264 .. 0.5476 | 0.3183 .. 0.372 | schematic | part of a 100 ps proportional step left on vh one cycle later, both signs, at both ends of the temperature range; 1/3 is a whole transfer and reset |
| phase_gaps | >= 0.25 ns | 0.4712 .. 0.9847 | 0.6387 .. 1.32 | 0.3438 .. 0.716 | schematic | every non-overlap gap between the sample, transfer and reset phases |
| bbflop_resolution | >= 1 | 1 | 1 | 1 | schematic | 1 where the flop gives the right sign at 1 ps of skew in each direction |
| bbflop_clock_to_q | <= 2 ns | 0.4336 .. 0.502 | 0.6248 .. 0.7193 | 0.3027 .. 0.3533 | schematic | clock-to-q at 1 ps of skew, which must settle before the capture on the falling reference edge, 3.2 ns after the rising one at a 40 % duty (the controller's constraints give it 2.0 ns) |
| pump_reference | 18 .. 22 uA | 19.84 | 18.84 | 21.23 | schematic | pump reference current into its mirror, within 10 % of 20 uA |
| clock_duty | 45 .. 55 % | 50.71 | 52.82 | 50.3 | schematic | duty cycle of clk_out into its load |
| open_loop_drift | -1 .. 1 ps | -0.1264 .. 0.2312 | 0.1799 .. 0.2578 | -0.09503 .. 0.4342 | schematic | ten-cycle run: drift of the open-loop reference a cycle, so that the whole deck starts at N times fref |
| tencycle_model | <= 30 % | 2.906 .. 9.778 | 4.958 .. 8.882 | 4.953 .. 18.62 | schematic | ten-cycle run: difference between the transistor correction and the model's for the same start, as a share of the transistor figure |
| bandwidth_typical | 1.4 .. 2.8 MHz | 1.599 .. 1.788 | - | - | model | closed-loop -3 dB bandwidth at the typical corner, both divide ratios |

<!-- end of generated figures -->

## Power by block

Schematic figures at tt from the block benches (the documents name their runs); the whole IP's
figure is the loop bench's power row in the table above.

| block | power at tt | source |
|---|---|---|
| oscillator core and its bias leg | 2.7 mW | doc/oscillator.md |
| output buffer | 1.9 mW | doc/oscillator.md |
| divider (tspc23 and counter), N = 32 at 4.0 GHz | 1.87 mW | doc/divider.md |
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
