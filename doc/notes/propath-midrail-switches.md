# propath: mid-rail switches too weak to share or reset Cs

## What failed
With 2 um NMOS and 4 um PMOS transfer and reset switches, the top plate of Cs sat 20 to 45 mV away from
its target at the end of each phase, and the hold node drifted for tens of cycles instead of settling
in about three (a = 1/3).

## Cause
Every switch works at vcm = 0.6 V, where neither device has much overdrive (body effect raises both
thresholds). A 1 um NMOS is 11.5 kohm at tt and 31 kohm at the slow corner, a 1 um PMOS 18.6 and 20
kohm. The transfer runs through a top and a bottom switch in series with Cs*Ch/(Cs+Ch) = 0.133 pF, the
reset through two switches with the whole 0.40 pF.

## Fix
Transfer and bottom switches are 8 um NMOS with 12 um PMOS (about 0.75 kohm each at tt, 1.2 kohm at
slow), the reset switches 16 um with 24 um. The larger charge they inject is cancelled by the half-size
dummies and by complementary gate drive with matched edges (see propath-gate-skew.md).
