# Wakto

Wakto is a 4 GHz clock-generator PLL for a system-on-chip on IHP SG13G2, built from sg13_lv
devices on a 1.2 V supply (5 % either way) over a junction range of -40 to 125 C. A 125 MHz
reference and a divide ratio of 31 or 32 give 3.875 or 4.000 GHz with a loop bandwidth of 2 MHz.
It is a hybrid loop. A sampled analog proportional path sets the bandwidth: a source-switched
charge pump dumps the detector's pulse onto a sampling capacitor, and a non-overlapping two-phase
clock moves that charge by bottom-plate sampling onto the hold node of the proportional varactor,
then resets the sampling capacitor. A digital integral path accumulates the bang-bang sign and
drives a fine capacitor bank through a first-order sigma-delta modulator. A controller on the
reference clock starts the loop, finds the coarse band and fine code by frequency counts, tracks,
reports lock, loss of lock and calibration failure, and holds a small register block
(doc/controller.md).

```
 ref_in 125M ->[refbuf]--ref--+-----------------------------+---------------+
                              |                             |               |
                            [pfd]--up/dn-->[propath: pump -> Cs ==phiT==> Ch]--vh-->(pvar)
                              ^        phiP/phiT/phiR from ref (RC + Schmitt)    ^      |
                              |                                          pp_en  |      v
   fb <--[counter]<--[tspc23]<---------- [vco: coil + core + coarse 5b + fine 255+1 + pvar] --> [outbuf] -> clk_out
    |  \-->[bbflop: D=fb, CK=ref]--early--+                  ^ coarse[4:0], fine[7:0], dith
    |                                     v                  |
    +--------------------------------> [controller (SystemVerilog, ref clock): sequencer, band and
                                        fine search, integral path + sigma-delta, lock detector,
                                        registers addr/wdata/we/rdata] --> ndiv31, pp_en, vco_en
 [bias: constant-gm on rppd] -> pump reference, oscillator tail, vcm (0.6 V)
```

## Results

Every figure below comes from one run: `.ci/run` on a fresh clone of commit 2fd2623, started
2026-12-28 at 08:34 (empty HOME, CI=true, `signoff run -j 96 signoff/wakto.toml`, one thread a
simulation). The table is sign-off's own reading of every row and fault in that run's report,
printed by `scripts/results_table.py`; the datasheet (doc/datasheet.md) gives the same run's figures
corner by corner, with each figure's kind. Transistor rows are schematic (kit devices with junction
areas and estimated wire loads; nothing in this run is drawn or extracted); model rows are the
real-number loop model with parameters measured from the schematic blocks at each corner; the jitter
row is an estimate (model with schematic block figures, doc/jitter.md); the flow rows are the routed
controller. Corners: tt (1.2 V, 27 C); slow (ss, 1.14 V, 125 C, passives wcs); fast (ff, 1.26 V,
-40 C, passives bcs). Rows printed for both divide ratios give every value. Every row and fault
was met, and the run ended SIGNOFF PASS; the open items below are parts of the specification not
built yet and figures outside the rows, all listed in signoff/pending.

| row | state | sign-off's reading |
|---|---|---|
| tuning_low | met | 3.6824 GHz (at most 3.86) at slow; 3 values from 3.6085 to 3.6824 |
| tuning_high | met | 4.1276 GHz (at least 4.04) at fast; 3 values from 4.1276 to 4.265 |
| band_overlap | met | 0.9427 (at least 0.3334) at slow; 3 values from 0.9427 to 0.9638 |
| static_phase_error | met | 2.02252 ps (at least -20, at most 20) at slow; 3 values from 1.0551 to 2.0225 |
| static_phase_error_mismatch | met | 3.90161 ps (at least -20, at most 20) at tt sample 10; 10 values from -1.4195 to 3.9016 |
| bandwidth | met | 1.52453 MHz (at least 1.4, at most 2.8) at slow; 18 values from 1.5245 to 1.9446 |
| peaking | met | 0.956461 dB (at most 1.5) at slow; 18 values from 0.55297 to 0.95646 |
| ramp_lock | met | 0 (at most 0) at tt; 3 values from 0 to 0 |
| ramp_fine_low | met | 27.0588 % (at least 5) at slow; 11 values from 27.059 to 55.294 |
| ramp_fine_high | met | 74.1176 % (at most 95) at slow; 11 values from 49.412 to 74.118 |
| calibration_failure | met | 1 (at least 1) at tt; 3 values from 1 to 1 |
| jitter | met | 0.47919 ps (at most 1.5) at tt; 2 values from 0.45809 to 0.47919 |
| ref_spur | met | -59.059 dBc (at most -40) at fast; 3 values from -69.651 to -59.059 |
| ref_spur_mismatch | met | -64.6538 dBc (at most -40) at tt sample 2; 10 values from -78.493 to -64.654 |
| ref_spur_mismatch_slow | met | -67.6227 dBc (at most -40) at slow sample 7; 10 values from -72.026 to -67.623 |
| power | met | 7.20779 mW (at most 30) at tt; 2 values from 7.1801 to 7.2078 |
| lock_typical | met | 3.65279 ps (at most 20) at tt; 2 values from 2.8831 to 3.6528 |
| lock | met | 4.84279 ps (at most 20) at slow; 6 values from 2.8831 to 4.8428 |
| count_typical | met | 0 (at most 0) at tt |
| count | met | 0 (at most 0) at tt; 3 values from 0 to 0 |
| correction_typical | met | 1 (at least 1) at tt |
| correction | met | 1 (at least 1) at tt; 3 values from 1 to 1 |
| lock_flag | met | 1 (at least 1) at tt; 3 values from 1 to 1 |
| model_agreement | met | 11.4004 % (at most 20) at slow; 6 values from 7.0454 to 11.4 |
| logic_bench | met | 0 (at most 0) at tt |
| logic_reset | met | 0 (at most 0) at tt |
| flow_setup | met | 0.7824 ns (at least 0) at tt |
| flow_hold | met | 0.0593 ns (at least 0) at tt |
| flow_drc | met | 0 (at most 0) at tt |
| flow_derate | met | 5 % (at least 5) at tt |
| divider_ratio | met | 0 (at most 0) at tt fin=4000000000.0; 6 values from 0 to 0 |
| divider_range | met | 0 (at most 0) at tt fin=3600000000.0; 6 values from 0 to 0 |
| divider_temperature | met | 0 (at most 0) at slow amp=0.4 fin=3875000000.0 temp=-40; 10 values from 0 to 0 |
| feedback_duty | met | 48.40873 % (at least 40, at most 60) at fast fin=4000000000.0; 6 values from 48.409 to 50.032 |
| transfer_width | met | 1.48903 ns (at least 1.2) at slow; 3 values from 1.489 to 2.6087 |
| hold_pole | met | 0.547623 (at most 0.6) at slow temp=-40; 12 values from 0.31605 to 0.54762 |
| phase_gaps | met | 0.343804 ns (at least 0.25) at fast; 21 values from 0.3438 to 1.3198 |
| bbflop_resolution | met | 1 (at least 1) at tt; 3 values from 1 to 1 |
| bbflop_clock_to_q | met | 0.71929 ns (at most 2) at slow; 6 values from 0.30273 to 0.71929 |
| pump_reference | met | 21.22588 uA (at least 18, at most 22) at fast; 3 values from 18.842 to 21.226 |
| clock_duty | met | 52.8171 % (at least 45, at most 55) at slow; 3 values from 50.303 to 52.817 |
| open_loop_drift | met | 0.434188 ps (at least -1, at most 1) at fast; 6 values from -0.12643 to 0.43419 |
| tencycle_model | met | 18.6177 % (at most 30) at fast; 6 values from 2.9058 to 18.618 |
| bandwidth_typical | met | 1.59872 MHz (at least 1.4, at most 2.8) at tt; 6 values from 1.5987 to 1.788 |

| fault | state | sign-off's reading |
|---|---|---|
| lol_cleared_by_read | caught | caught by spec:logic_bench: 1 (at most 0) at tt |
| nonoverlap_gap_shorted | caught | caught by spec:phase_gaps: 0.172231 ns (at least 0.25) at fast; 21 values from 0.17223 to 1.3314, 2 outside |
| pump_mirror_half | caught | caught by spec:bandwidth_typical: 0.852509 MHz (at least 1.4, at most 2.8) at tt; 6 values from 0.85251 to 1.1648, 6 outside |

Verdict of the run: SIGNOFF PASS.

CI's time: that run took 4890 s after the installs (82 minutes: the spec check 4446 s, the faults
442 s, 286 unit tests in 588 s beside sign-off), on a machine with no other runs. The loop benches
took 66.2 / 64.6 / 71.9 CPU-minutes at tt / slow / fast and the model benches 23.6 to 24.3. The
60-minute bound, the specification's 30-minute aim and the 300 CPU-minute budget are
missed, and ci_time stays listed (doc/notes/ci-time.md).

- The static phase error is read where the locked loop rests: the spe bench starts at its rest code,
  tracks until the integral path's mean code holds over two whole limit cycles and reads the mean
  error there (doc/notes/spe-balance.md). The project row static_phase_error_slow_mismatch, ten
  mismatch samples at slow, is a sweep outside CI (`make sweeps`, doc/sweeps.md).
- The jitter estimate (0.489 ps rms at N = 32, model, estimate) and its phase noise by source:
  doc/jitter.md and `doc/plots/phase_noise_tt.png`.
- The controller through the kit's stock OpenROAD flow (flow/, doc/flow.md): 2519 cells on a 288 um
  die, with the constraints at the accepted 40 % reference duty.
- The reference-spur bench (benches/wakto/spur.py, doc/propath.md) runs the proportional path at
  zero error with the tank's measured swing on the varactor and takes the hold node's tones at fref/2
  and the harmonics of fref, each at its own offset, through the bench's own Kvp to dBc.

Plots: `doc/plots/tuning_tt.png`, `tuning_slow.png`, `tuning_fast.png` (every band with the fine
bank at both ends, tank bench, schematic), `doc/plots/lock_tt.png` (the settling runs with the model
beside them and the ten-cycle runs, loop bench at tt in the CI run of 5955ce8 on 2026-12-22, written
by benches/wakto/plots.py), `doc/plots/phase_noise_tt.png` (estimate), `doc/plots/controller_layout.png`
(routed controller) and the block plots in `doc/plots/` named in each block's datasheet.

Open items, all listed in `signoff/pending`: the divider's one-count miss at 4.5 GHz at ss, 1.14 V
from 0 to 80 C, above the oscillator's range, made inside the counter (doc/divider.md); CI's time; the crossings where the pump reference leaves its window and the loop bench's
misses at two crossings (doc/crossings.md); the proportional path's phases, which still take phiT's
end and phiR's start from the reference's falling edge, so the accepted duty is 50 % (R15); and the
drawing of the proportional path with its layout fault. A proportional path with two sampling
capacitors in turn, timed from the rising edge (R25 to R29), was built and run whole on the
schematic and met every phase and loop row at every corner, but its whole run took 108 minutes of
spec check, too close to CI's 120-minute bound to land, so the cells keep the single capacitor
(doc/notes/propath-halves.md). A second build with lighter phase gates and drivers met the same rows
in hand runs and cost the loop bench as much, since every time point of a settling run evaluates
every device of its deck (doc/notes/propath-halves-clock.md). A third build with the frame and
toggle as true single-phase flops of the cell's own costs 1.08 times the single capacitor a
settling-deck time point and met every phase and loop row at every corner in hand runs (schematic,
2026-12-27 00:30 to 03:37, doc/notes/propath-halves-clock.md); its fresh-clone run of 2026-12-27
03:18 had not ended 95 minutes in. The same cell on the cuts of 9aa0459, with the frame's rppd
at 25.5 um, met every phase row at the corners and the four crossings and every loop and spur
row at tt, slow and fast in hand runs (schematic, 2026-12-27 08:50 to 11:28, commit 53e6ce1 in
main's history); its remnant row still misses, and its whole run is not yet made.
The proportional path's switches that meet Cs sit in n-wells on vcm and its reset pairs are twice
as wide (R9, doc/notes/propath-cold-slow-switches.md), and the transfer bench's hold pole at -40 C
and 125 C is a row at every corner; the table above includes both.

## Set-up

The project needs the machine's EDA tools (ngspice 45 with XSPICE d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD,
Yosys and KLayout) and the sign-off command `signoff`, which judges every
figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make lock     # the loop bench at the typical corner (settling run, ten-cycle run, model beside them)
make test     # unit tests, the RTL testbenches, then signoff run signoff/wakto.toml (what .ci/run calls)
make sweeps   # runs too long for CI (the spe bench's mismatch samples at slow), recorded in doc/sweeps.md
make divider-sweep   # the divider over the oscillator's range at five temperatures and both supply ends, recorded in doc/divider.md
```

Each target installs the Python packages of `requirements.txt` first. One bench at one corner:
`make bench B=divider CORNER=slow` (benches: tank, divider, phases, transfer, bbflop, bias, spe,
spur, model, logic, loop, flow, and the unjudged pfd, bbflop_acq, bbflop_balance and transfer_curve). The crossings of the corners run by
hand with `signoff sim benches/crossings.toml BENCH --corner NAME` (doc/crossings.md).

## Layout of the repository

| folder | what it holds |
|---|---|
| cells/ | one SPICE subcircuit a block; `vco`, `divider` and `wakto` are the levels above the leaves |
| rtl/ | the controller in SystemVerilog (sequencer, searches, feedback counter, lock detector, registers, integral path), its d_cosim wrapper and testbenches |
| flow/ | the controller through the kit's stock OpenROAD flow: the script, its ORFS settings, the SDC and the flow's hooks (doc/flow.md) |
| model/ | the real-number loop model in SystemVerilog around the controller's RTL, the logic bench and the typical parameters |
| benches/ | ngspice decks, the tank bench script, the crossing corners, and `wakto/`: the Python that runs ngspice and the model for the spe, spur, loop, model and logic benches and the flow for the flow bench, with its measurements |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design reviews and the review table, block datasheets, the model, the crossings, design notes, plots |
| tests/ | unit tests of the project's own measurement code; cases in tests/cases, planted faults in tests/faults |
