# propath: switch parasitics took a quarter of the transfer gain

## What failed
With 0.40 pF of cmim for Cs and 0.15 pF for Ch, the charge-transfer deck gave a hold-node step of
0.19 mV per ps of phase error at tt, 72 % of Icp/Cs x Cs/(Cs+Ch) = 0.267 mV/ps. The proportional
gain k would have fallen below the plan's 0.070 to 0.105.

## Cause
The wide mid-rail switches and their dummies load both plates' nodes. A small-signal AC run at
10 MHz (phiP state, 10 Mohm to vcm for the operating point) gave 0.509 pF on the pump output with Cs
joined to it, that is about 70 fF on the top plate of Cs and about 40 fF on the pump output besides
the 0.40 pF, and 0.236 pF on vh against the 0.20 pF budget. The top-plate parasitics share with Ch
as Cs does; the pump output's share is dumped each cycle. Wider phiP switches, tried first, moved the
gain by only 1 %.

## Fix
The capacitor values now give the plan's effective values: 0.33 pF of cmim for Cs (0.40 pF with the
top-plate parasitics) and 0.114 pF of cmim for Ch (0.20 pF on vh with the varactor's 40 fF). The
same AC run gives 0.440 pF on the pump output and 0.201 pF on vh, so a stays at 1/3 and only the
pump output's 40 fF (about 9 %) is lost.
