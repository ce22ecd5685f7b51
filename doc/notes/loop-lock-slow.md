# Loop bench: the lock flag never sets at slow

## What failed
The CI run of 399b46c printed lock_flag = 0 at the slow corner for both ratios. A rerun of the loop
bench alone (`signoff sim signoff/wakto.toml loop --corner slow`, schematic, 2026-12-22 13:05 to
13:23, commit 399b46c) gave the same: "locked never" at N = 32 and N = 31, residual 9.5 / 9.9 ps,
balance +8.3 / +8.8 ps over the last 100 cycles.

The bang-bang flop's sign, read at every reference edge of both settling runs, was "late" in every
cycle from the step to the end (250 cycles): the error sat at +7 to +10 ps, above the flop's
limit cycle, so no lock window held both signs. The fine code rose 1.2 codes during the 64-cycle
acquisition phase (x64 steps) and then 0.0006 codes a cycle (KI = 3).

## Cause
The pump's zero-error step at slow (125 C). With vh = vcm - 10 mV after the acquisition phase and
the measured slope and pole (0.158 mV/ps, 0.55), the transistor loop's balance at +8 ps means a
zero-error step near -6 mV a cycle. The integral path must then move the fine code until vh rests
at offset / (1 - pole), about -13 mV, or 1.8 codes (Kvp 117 MHz/V, Kf 0.83 MHz) before the
bang-bang flop sees both signs. The settling run had written a 64-cycle acquisition phase to save
simulation time; 64 cycles of x64 steps (0.023 codes a cycle) move 1.5 codes at most. At tt the
step is near -1.6 mV (0.5 codes) and the flag set.

## First fix (superseded below)
The settling run kept the product's 256-cycle acquisition phase (up to 6 codes) and wrote 16-cycle
lock windows, so that lock could set 64 cycles after the acquisition phase ended; the run was 340
cycles long (250 before). The spe bench keeps its 64-cycle acquisition: it reads the detector's and
pump's balance before the integral path has taken up the step.

The zero-error step itself is the pump's, and stays: it is within the static-phase-error row
(spe +9.7 ps at slow in the CI run of ddfacf5) and the integral path takes it up.

## Second run: the x64 limit cycle
The loop bench at slow with the 256-cycle acquisition and 16-cycle windows (`signoff sim
signoff/wakto.toml loop --corner slow`, schematic, 2026-12-22 13:33 to 14:06, commit a188c3b) still
printed "locked never" at both ratios, with residual 4.8 / 3.4 ps and balance +3.2 / +1.3 ps
(N = 32 / 31). The error now crossed zero during acquisition, and the sign toggled in runs of 5 to 20
cycles; after the acquisition phase the sign stayed one way for 30 to 60 cycles (at N = 31 all of
cycles 256 to 288 late, error +1.7 to +4.8 ps). The x64 step (0.023 codes) leaves the code up to about
0.1 code from its rest when the gain drops, a static error of 2 to 4 ps behind the proportional
path, and the x1 step (0.00037 codes) needs some 270 cycles to take it up. In a noise-free run no
16-cycle window holds both signs until then.

Fix: a gear shift in the controller. The acquisition phase runs x64 for its first three quarters
and x8 for its last quarter (rtl/controller.sv, rtl/integral_path.sv): the x8 limit cycle is about
0.01 code, which the x1 step takes up in about 30 cycles.

## Third run: from the rest code with a 64-cycle acquisition
To save CI's time the settling run was tried from the code where the loop rests, the fit's code0
less Kvp x pp_offset / (1 - pp_pole) / Kf with pp_offset and pp_pole from the proportional path's
block decks at the corner's temperature (`settle.rest_code`), with a 64-cycle acquisition (48 x64,
16 x8), 16-cycle lock windows and 162 cycles. The loop bench at slow (`signoff sim
signoff/wakto.toml loop --corner slow`, schematic, 2026-12-22 14:51 to 15:17, commit 5722ff7) gave
"locked never" again, residual 6.8 / 5.6 ps, balance +5.0 / +4.4 ps (N = 32 / 31): the 200 ps step at
the start of the acquisition phase winds the x64 integral up (about 27 cycles of one sign, 0.6
codes), and the 64-cycle phase ended with the error at +3.5 ps, which the x1 step holds for hundreds
of cycles. The rest code itself was 0.25 codes low (128.42 against about 128.85 where the earlier
runs settled). The same run gave model_error_pct 7.9 / 8.4 % and open drift +0.32 / +0.70 ps a cycle.

## Fix kept
The product's 256-cycle acquisition phase with the x8 quarter, from the rest code, with 16-cycle
lock windows, 340 cycles. A hand run of the two settling runs alone at slow (`settle.simulate` with
acquisition 256 on the header and cells of the run above, schematic, 2026-12-22 15:17 to 15:41, the
rest codes 128.59 and 123.0) set the lock flag at reference edge 322 at both ratios, the first edge
at which four 16-cycle windows after the acquisition phase can end; residual 3.67 / 3.50 ps,
balance +1.98 / +2.02 ps (N = 32 / 31). The model's step run starts at the same code. The product's
own start, from the fine search's code, is what the model bench and the logic bench run.
