# Wakto

Wakto is a 4 GHz clock-generator PLL for a system-on-chip on IHP SG13G2, built from sg13_lv
devices on a 1.2 V supply (5 % either way) over a junction range of -40 to 125 C. A 125 MHz
reference and a divide ratio of 31 or 32 give 3.875 or 4.000 GHz with a loop bandwidth of 2 MHz.
It is a hybrid loop. A sampled analog proportional path sets the bandwidth: a source-switched
charge pump dumps the detector's pulse onto a sampling capacitor, and a non-overlapping two-phase
clock moves that charge by bottom-plate sampling onto the hold node of the proportional varactor,
then resets the sampling capacitor. A digital integral path accumulates the bang-bang sign and
drives a fine capacitor bank through a first-order sigma-delta modulator.

```
 ref_in 125M ->[refbuf]--ref--+-----------------------------+---------------+
                              |                             |               |
                            [pfd]--up/dn-->[propath: pump -> Cs ==phiT==> Ch]--vh-->(pvar)
                              ^        phiP/phiT/phiR from ref (RC + Schmitt)           |
                              |                                                         v
   fb <--[counter]<--[tspc23]<---------- [vco: coil + core + coarse 5b + fine 255+1 + pvar] --> [outbuf] -> clk_out
      \-->[bbflop: D=fb, CK=ref]--early--> integral path (SystemVerilog): acc, sigma-delta --> fine[7:0], dith
 [bias: constant-gm on rppd] -> pump reference, oscillator tail, vcm (0.6 V)
```

## Results

Every figure below is from the schematic (kit devices with junction areas and estimated wire
loads); nothing is drawn or extracted yet. Sign-off runs each bench at three corners (tt: 1.2 V,
27 C; slow: ss, 1.14 V, 125 C, res and cap wcs; fast: ff, 1.26 V, -40 C, res and cap bcs). The loop rows come
from the loop bench: the settling run (phase-domain oscillator and divider fitted at the corner,
transistor detectors, pump and sampling network, integral path in d_cosim) and the ten-cycle run
(every analog block as transistors, started in lock).

The figures are from one `signoff run signoff/wakto.toml`, started on commit be0e735 at 23:01 on
2026-12-21 (one thread a simulation); the loop bench's simulations that began after 23:20 read the
feedback driver of commit 1737028, so the loop figures sit between the two. Two later commits changed the settling run used by the spe and loop benches:
the behavioural feedback edge now has the counter's own edge rate and the hold node starts from
vcm. A 100-cycle settling run at tt with the spe bench's gains, run outside sign-off after the
first of these, stayed within -1.7 to +4.4 ps over its last 50 cycles (schematic). At the fast
corner the ten-cycle run at N = 31 stopped at its operating point in this run; commit aa5a066
mends that (doc/notes/loop-operating-point.md), and `.ci/run` prints the current figures.
Figures in brackets are from the later `.ci/run` of a fresh clone of aa5a066, whose settling run
has the counter's edge rate and the vcm start: there five mismatch samples of the spe bench
stopped at their operating points, and the 1 Gohm node shunt of 32c5307 mended them
(samples 1 and 10 rerun with that commit's bench: +1.8 and +3.2 ps; samples 2 and 3 of that run:
+2.6 and +2.0 ps). The loop in that run: residual 4.7 / 5.6 ps at tt (read from its settling
tables; its ten-cycle run at N = 31 stopped at the operating point, which 2a111b8 retries with
another node shunt), 14.7 / 14.9 ps at slow and 7.7 / 7.0 ps at fast, count 0 and correction 1 at
both N at slow and fast, power 5.6 mW at slow and 8.2 mW at fast.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| tuning_low | tank.fmin_ghz | <= 3.86 GHz | 3.501 | 3.508 | 3.471 | met |
| tuning_high | tank.fmax_ghz | >= 4.04 GHz | 4.456 | 4.555 | 4.336 | met |
| band_overlap | tank.overlap_frac | >= 0.3334 | 0.900 | 0.879 | 0.924 | met |
| static_phase_error | spe.phase_error_ps | within 20 ps | -14.4 (+1.7) | -18.4 (+4.6) | -10.4 (+1.0) | met |
| static_phase_error_mismatch | spe.phase_error_ps, 10 samples at tt | within 20 ps | -13.1 to -17.0 (8 samples); +1.8 to +3.2 (4 samples) | | | operating points of some samples failed; mended in 32c5307 |
| power | loop.power_mw (ten-cycle run, analog blocks) | <= 30 mW | 6.96 / 6.92 (N = 32 / 31) | | | met |
| lock_typical, lock | loop.residual_ps (settling run, last 100 of 150 cycles, N = 32 / 31) | <= 20 ps | 6.2 / 6.5 | 8.7 / 9.1 | 13.0 / 12.8 (from its log) | met at tt and slow |
| count_typical, count | loop.count_error (ten-cycle run, N = 32 / 31) | 0 | 0 / 0 | 0 / 0 | 0 / no run | met at tt and slow |
| correction_typical, correction | loop.correction_sign (ten-cycle run, +100 ps at N = 32, -100 ps at N = 31) | 1 | 1 / 1 | 1 / 1 | no figure | met at tt and slow |
| lock_flag, model_agreement | loop | | | | | not built: controller, model |
| bandwidth, peaking, ramps, calibration_failure, jitter | model | | | | | not built: model |
| ref_spur | spur | | | | | not built: spur bench |
| logic and flow rows | logic, flow | | | | | not built: controller |

Project rows for the plan's block budgets, same run:

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| divider_ratio | divider.ratio_error, N = 32 and 31, 4.0 and 4.3 GHz | 0 | 0 | 0 | 0 |
| feedback_duty | divider.fb_duty_pct | 40..60 % | 48.4..50.0 | 48.4..50.0 | 48.4..50.0 |
| transfer_width | phases.phit_ns | >= 1.2 ns | 2.13 | 1.49 | 2.61 |
| phase_gaps | phases.gap_ns (least) | >= 0.25 ns | 0.47 | 0.64 | 0.34 |
| bbflop_resolution | bbflop.resolved at +-1 ps | 1 | 1 | 1 | 1 |
| bbflop_clock_to_q | bbflop.clkq_ns (worst) | <= 3.5 ns | 0.50 | 0.72 | 0.35 |
| pump_reference | bias.iref_ua | 18..22 uA | 19.76 | 18.66 | 20.71 |
| clock_duty | tank.clk_duty_pct | 45..55 % | 50.6 | 52.9 | 50.2 |

Other measured figures (tank bench, same run): Kvp 105.5 / 112.9 / 101.6 MHz/V and Kf 0.85 /
0.81 / 0.94 MHz at tt / slow / fast, code sense 1 at every corner. The loop bench took 1723 s at
tt on this run (two simulations side by side while the rest of sign-off ran; it now runs four).

Plots (schematic): `doc/plots/tuning_tt.png` (every band with the fine bank at both ends, tank
bench of the same sign-off run), `doc/plots/lock_tt.png` (settling runs above, ten-cycle
transistor runs against the open loop below, loop bench of the same run; its settling runs still
show the start from the operating point's vh that 76f038b mends), and the block plots in
`doc/plots/` named in each block's datasheet.

Not built yet, and listed in `signoff/pending`: the controller's states, band search and lock
detector, the loop model (bandwidth, peaking, temperature ramps, calibration failure, agreement
with the settling run), the jitter estimate, the reference-spur bench, the drawn proportional
path, the controller's flow, and the four planted faults.

## Set-up

The project needs the machine's EDA tools (ngspice 45 with XSPICE d_cosim, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`, which judges every
figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make lock     # the loop bench at the typical corner (settling run and ten-cycle run)
make test     # unit tests, the RTL testbench, then signoff run signoff/wakto.toml (what .ci/run calls)
```

One bench at one corner: `make bench B=divider CORNER=slow` (benches: tank, divider, phases,
bbflop, bias, spe, loop). Both make targets install the Python packages of `requirements.txt` first.

## Layout of the repository

| folder | what it holds |
|---|---|
| cells/ | one SPICE subcircuit a block; `vco`, `divider` and `wakto` are the levels above the leaves |
| rtl/ | the integral path and sigma-delta modulator, with their testbench |
| benches/ | ngspice decks, the tank bench script, and `wakto/`: the Python that runs ngspice for the spe, loop and model benches, with its measurements |
| model/ | the real-number loop model in SystemVerilog |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design review of the plan, the review table, block datasheets, design notes, plots |
| tests/ | unit tests of the project's own measurement code; cases in tests/cases |
