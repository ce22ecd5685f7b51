# Model transfer at the fast corner: the fine code sits on an integer

The model bench at fast (`signoff sim signoff/wakto.toml model --corner fast`, 2026-12-22 05:20,
parameters from the schematic leaf cells) read the N = 32, 1 ps sweep at -40 C as a scatter: +1.36 dB at
2.33 MHz, -8.15 dB at 3.64 MHz, -0.30 dB at 1.86 MHz between -2.91 and +1.36 dB, so bw_mhz = 3.18 and
the bandwidth row fails. N = 31 and the 3 and 10 ps sweeps were smooth.

## Cause

This is how the loop behaves at that operating point. The measurement reads it correctly. The loop
settles with the fine code at 127.02 to 127.03 (mean of fine + dith over each window). The preset of 127
+ 145/256 is the code at vh = vcm; pp_offset and kvp2 move the hold node, and the integral path removes
the difference. With the fraction at 0.02, the first-order sigma-delta (rtl/integral_path.sv) gives one
dith pulse every 49 to 59 cycles. Each pulse is one fine step (Kf = 1.05 MHz) held for one reference
period, a 2.1 ps kick of the output phase. That is a tone near fref*0.02 = 2.4 MHz, with its harmonics,
inside the loop bandwidth. It is twice the modulation's amplitude. The bang-bang loop's response to 1 ps
then depends on how the modulation entrains that pattern. The peak at 2.33 MHz lies next to the tone. At
0.49 and 0.61 MHz the integral path crosses to 126 + 0.99 in the window: code 127.000, and the sine
fit's residual is 1.11 ps against 0.64 ps. N = 31 settles at 127.60, where the pattern repeats every 2
to 3 cycles, far above the bandwidth.

A code exactly on the integer is a second case. The accumulator crosses the fine boundary, fine toggles
126/127, and the loop hunts in a bang-bang limit cycle at fref/10 = 12.5 MHz, 1.4 ps in the error's
spectrum. A modulation near it entrains it: at -39.5 C the sweep is smooth up to 4.41 MHz
(-10.2 dB), then climbs through -8.9 and -7.0 dB to +1.43 dB at 8.71 MHz.

## Runs

Model, the parameters of that fast run (its loop.params), N = 32, 1 ps unless stated. Each run used
`wakto.model.simulate` with the bench's settings, on commit 1c40667, 2026-12-22 05:27 to 05:40. Code is
the mean fine + dith over the window.

| probe | code | bw_mhz | peaking_db | rms_error_ps |
|---|---|---|---|---|
| bench window (8192 cycles or 4 periods), -40 C | 127.00..127.03 | 3.18 | 1.36 | 0.90 |
| window x4, -40 C | same | 3.18 | 1.37 | 0.90 |
| window x16, -40 C | same | 3.18 | 1.36 | 0.91 |
| settle 20000 cycles, not 3000 | same | 3.18 | 1.38 | 0.91 |
| preset fraction 0, 64, 200 /256, not 145 | same | 3.18 / 3.18 / 3.18 | 1.71 / 1.73 / 1.30 | 0.94 / 0.95 / 0.94 |
| -39.5 C | 127.000 | 1.73 | 1.43 (+1.43 dB at 8.71 MHz) | 1.24 |
| -39 C | 126.97..127.00 | 1.71 | 1.62 (at 2.33 MHz) | 1.03 |
| -38.5 C | 126.95..126.96 | 1.89 | 0.78 | 0.89 |
| -38 / -37 / -35 / -30 / -20 C | 126.93 / 126.89 / 126.82 / 126.65 / 126.45 | 1.90 / 1.89 / 1.90 / 1.89 / 1.87 | 0.78 / 0.74 / 0.83 / 0.81 / 0.91 | 0.86 / 0.85 / 0.84 / 0.84 / 0.84 |
| 2 ps, -40 C | 127.02 | 1.86 | 1.05 | 1.32 |
| 3 ps, -39.5 C | 127.000 | 2.16 | 0.30 | 2.00 |
| random rounding for the sigma-delta (scratch RTL), -40 C | 127.02..127.05 | 1.88 | 0.59 | 1.81 |
| random rounding, -39.5 C | 127.000 | 1.75 | 1.79 (at 8.71 MHz) | 1.21 |
| random rounding, -30 C | 126.65 | 1.74 | 0.12 | 3.95 |

The scratch RTL, never committed, replaced the sigma-delta's phase register with a 16-bit LFSR, so that
dith is 1 with the fraction's probability and carries no tone. At -40 C the scatter is gone and the
sweep falls from +0.6 to -18 dB with no point off the curve above 1 MHz (below it the random dith leaves
about 0.5 dB of scatter). So the first-order modulator's idle tone makes the -40 C scatter. The 8.71 MHz
point at -39.5 C stays, as a pure bang-bang limit cycle should. Random rounding is no fix: its white
dith noise raises the rms error two to five times.

The window changes no point that sets the figures by more than 0.1 dB. From x1 to x16: 2.33 MHz +1.36 /
+1.37 / +1.36 dB, 3.64 MHz -8.15 / -8.11 / -8.05 dB. Only 4.41 and 8.71 MHz, both below -4 dB, move by 1
to 3 dB. With the plus and minus runs apart, the part at fm that does not follow the modulation's sign,
|Y+ + Y-|/2, is 0.00 to 0.01 ps at every point but 1.86 and 4.41 MHz (0.26 and 0.20 ps). The residual of
the sine fit is 0.4 to 1.1 ps. Over 8192 cycles, taken as white, it puts a standard error of 0.02 ps at
most on each phasor. So the difference does cancel, and |H| is read well within 0.5 dB. Every point is
the same run after run: it follows from the operating point, not from the window. It depends only on
where the settled code lies. The fraction is 0.02 at -40 C, 0.00 at -39.5 C and 0.97 to 1.00 at -39 C;
all three scatter. At 0.95 (-38.5 C) and beyond, the sweep is smooth with bw 1.87 to 1.90 MHz. The same
preset fractions land at the same code. A larger modulation, 2 ps and above, masks the 2.1 ps kicks, and
the sweep is smooth again.

## Finding

Both cases are the loop's own behaviour with the RTL as built. Any corner and temperature whose settled
fine code lies within about 0.04 below an integer, or at least 0.03 above one (the upper edge was not
probed), puts the sigma-delta's idle tone (fraction x fref, below about 5 MHz) inside the loop's
bandwidth. There one fine step is a 2.1 ps phase kick, more than the 1 ps modulation. That is 7 % or
more of all codes, so other corners and temperatures will meet it too. The measurement stays as it is.
The loop must change, not the bench. The options are a noise-shaped modulator whose idle tones sit far
above the bandwidth at every fraction (second order, or first order with a shaped dither), or a smaller
fine step. Either must also keep the integer crossing from hunting at fref/10. None is done here: the
RTL is the controller's.

The figures of the model bench on commit 1c40667 with the same parameters (`PYTHONPATH=benches python3
-m wakto.modelbench --params loop.params --temp -40 --folder DIR`, 2026-12-22, 87 s of model runs) match
the fast sign-off run to the last digit:

| figure | N = 32 | N = 31 |
|---|---|---|
| bw_mhz at 1 / 3 / 10 ps | 3.18 / 1.71 / 1.80 | 1.97 / 1.87 / 1.80 |
| peaking_db at 1 / 3 / 10 ps | 1.36 / 1.13 / 0.50 | 0.91 / 0.77 / 0.59 |
| rms_error_ps at 1 / 3 / 10 ps | 0.90 / 1.78 / 5.61 | 0.81 / 1.78 / 5.58 |
