# propath: a step on the hold node at zero phase error

## What failed
With the detector's pulses as a tri-state detector makes them (up and dn both about 200 ps wide at
zero error), the transfer bench gave a step of +11.1 mV on vh for a -3 ps error at tt. In the loop
that is a frequency push of about Kvp x 11 mV = 1.1 MHz, which the proportional path holds as a
static phase error of about -55 ps until the integral path takes it over, against the
specification's 20 ps.

## Cause
The pump's two source switches leave their source nodes with unequal charge. After a pulse, each
source node drifts back through its current source, and that charge reaches pout. sp swings 0.77 V
(0.39 V off after a long idle, 1.16 V on) on a PMOS source of 12 um^2 of gate, while sn swings 0.48 V (0.50 V off,
0.02 V on) on an NMOS source of 3 um^2. The up tail carries more charge than the dn tail, and a
reset pulse on both sides leaves the difference on Cs.

We separated the contributions at tt with the transfer deck cut to its first two cases, changing
one thing at a time (hold node read from vcm at the same point of two successive cycles):

| pulses | step on vh (mV) |
|---|---|
| none (clock-driven switches alone: phiT, phiR, dump, bottom plate) | +0.2, +0.1 |
| up alone, 200 ps | +59.8, +60.7 |
| dn alone, 200 ps | -51.0, -49.5 |
| both, 200 ps | +8.5, +10.9 |

At the measured 0.20 mV/ps a 200 ps pulse should give 40 mV, so the up side adds about 20 mV of
its own and the dn side about 11 mV. The switches of the sampling network add almost nothing, and
the dump switch and the charge on pout at the start of phiP show up in the first row too.

The first transfer bench also read vh at 5.5 ns after the reference edge, just after phiR, where
vcm carries a kick of about 2.5 mV from the reset and dump switches. That read added about 2 mV to
every step. The bench now reads 0.5 ns before the edge and 0.5 ns before the next one.

## Fix
A 32 fF cmim on sn (xcsn) evens the two tails. In the shortened deck, where the zero-error pulse is
the first after enable, 25 fF left +2.3 mV at tt, and 32 fF left +0.3 mV at tt, +1.4 mV at slow and
-0.5 mV at fast.

## Figures
Transfer bench, the transfer deck run by hand (now `signoff sim signoff/wakto.toml transfer --corner C`) (offset_mv, the step at zero error, with
zero-error pulses in cycles 2 to 4 ahead of the case). Before is the cell without xcsn on the same
bench. The first bench (vh read in mid-cycle, no pulses ahead of the case) gave +11.1 mV at tt
before. With same-point reads but no pulses ahead, the cell with xcsn gave -0.2 mV at tt.

| corner | before (mV) | after (mV) |
|---|---|---|
| tt | 10.7 | 2.4 |
| slow | 8.4 | -0.5 |
| fast | 11.5 | 4.1 |

## Left open
The design aim of 2 mV (about 10 ps of static phase error) is met at slow only. The zero-error step
moves by 2 to 5 mV with the pump's pulse history: the same zero-error pulse gives -0.2 mV at tt as
the first pulse after enable and +2.4 mV four cycles after three earlier ones, and at slow the first
pulse gives +2.5 mV more than the later ones. The memory is in the source nodes themselves, which
recover over tens of ns: at the start of the zero-error case at tt, sp sits at 0.39 V after a long
idle and at 0.75 V four cycles after a pulse (0.79 V one cycle after), and sn at 0.46 V and 0.44 V
(0.40 V). The bias nodes move by less than 0.2 mV between the two runs (vbp 0.477 V, ibias 0.639 V),
so they are not the cause. The cap was sized on the first-pulse case, so it is about 8 fF short at
tt on the later ones. The bench still has no case with pulses in every cycle, as in lock.

The tails themselves stay, about 20 mV equivalent on each side. A pulse on one side alone (as in the
phases bench's planted pulse) still carries its tail, and part of that tail reaches the next phiP,
so the phases bench's hold_pole (0.50 at tt) reads higher than the transfer bench's (0.39 to 0.42).
Mismatch between the two tails has not been sampled.
