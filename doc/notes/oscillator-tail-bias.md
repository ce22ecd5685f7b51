# oscillator: the tail reference took the bias cell's steep core share

## What failed
The tank bench, the model's oscillator fit and the jitter decks fed the oscillator's tail from an
ideal 100 uA source. In the IP the bias cell feeds it, and its tail output (xm6, 5 x 6/1 um on vgp)
was the constant-gm core's current alone: 61 uA at slow and -40 C, 113 uA at slow and 125 C, x1.85
over the range. The tank's swing, and its frequency with it, follow the tail, so the oscillator
drifted further over the 2 ms ramp than the model assumed.

With the tank deck on the bias cell (commit d08d56d), the held band at slow (band 16, fine 128,
vh at vcm) fell 66 MHz from -40 to 125 C, 4.0143 to 3.9480 GHz in the fit's 16-cycle decks, and the
model bench at slow read the ramp's fine code at 11.8 to 85.9 %, against 30.6 to 68.2 % on the ideal
tail in the CI run of 84f10f0 (hand runs, schematic, 2026-12-28 05:45 to 05:56). The row held. A separate loop model that had
reported 96.9 % for the same row took 4.0338 GHz for that band at -40 C; a 2000-cycle run of the
fit's own deck there settles at 4.0159 GHz with 0.878 V of swing (hand run, 06:08), and the cause of
the 18 MHz between the two was not traced.

The same runs showed a second fault: at slow and 27 C the fit's deck at band 0, fine 0 found its
operating point only through ngspice's transient op, which drops the deck's .ic kick; the tank did not
start within its 16 cycles and the fit missed by 34.6 MHz. Such a run now counts as a failed
operating point, and the next node shunt is tried (benches/wakto/ngspice.py, run_converging).

## Cause
The pump reference beside it was made flat by a rising core share and a falling threshold share
(doc/notes/bias-ctat-share.md); the tail output was left on the core share alone.

## Fix
The tail output is built like the pump reference, from the same two shares, the core share xm6
(1.71/1 um) and the threshold share xm12 (6.24/1 um), each the pump reference's own device at m =.

- Attempt 1, m = 5 (five pump references, 100 uA at tt): the tail was flat, 94 to 96 uA at slow, but
  the least swing of the tank bench at slow fell to 0.788 V, below the 0.8 V of the vco_core budget
  (tank bench at slow, ended 06:11). Not kept.
- Attempt 2, m = 6: 119.5 to 123.0 uA at tt, 112.9 to 114.9 uA at slow and 127.5 to 135.4 uA at
  fast over -40 to 125 C (the bias cell's operating point with both diode loads, hand runs); least
  swing 1.013 / 0.814 / 1.152 V at tt / slow / fast, and 0.879 to 1.072 V at the four crossings,
  where the tail reads 99.9 to 148.1 uA (tank bench, 06:10 to 07:55). Run on the whole bench set
  (`signoff sim ... --samples 0`, schematic, 06:23 to 07:58): every loop, tank, spe, spur, phases,
  transfer and bias row met at tt, slow and fast; the ramp's fine code at slow went back to 29.8 to
  70.2 %; at the crossings slow_cold and ff_passive_wcs the loop bench's preset miss and
  model_agreement went (doc/crossings.md), and ss_passive_bcs's bandwidth came into its window
  (2.39 to 2.62 MHz, ramp low 7.1 %). But the model bench at fast, N = 32, read 2.05 dB of peaking
  at the 1 ps modulation (row peaking, at most 1.5 dB; 0.78 dB on the cells before): the loop
  settles there with the fine accumulator within a few hundredths of code 134, the integer code
  flips between 133 and 134 every five cycles, and the error swings about 1.2 ps rms, the first-order
  modulator's known weakness (doc/model.md). At ff_passive_wcs the peaking reached 1.58 dB and the
  bandwidth 1.18 to 1.40 MHz (1.23 to 1.49 listed). A row that held now missed, so the cell was not
  kept.
- Attempt 3, core share m = 10 and threshold share m = 4: the tail rises gently with temperature,
  where the swing needs it (the least swing at slow is at 125 C; at slow_cold the swing stands
  0.14 V higher), and the cold fast corner takes less: 108.8 to 133.4 uA (x1.23) from -40 to 125 C at
  tt, 115.8 / 118.3 / 120.5 uA at tt / slow / fast (bias bench, 08:15). Least swing at slow 0.818 V
  (tank bench, 08:05); the model bench met every row at tt, slow and fast (08:13): peaking at most
  0.96 dB, the ramp's fine code at slow 27.1 to 74.1 %, jitter at tt 0.458 / 0.479 ps (estimate).
  Kept. The loop, spe and spur benches ran on it only in the fresh-clone run that landed it.
