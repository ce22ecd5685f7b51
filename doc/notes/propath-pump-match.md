# propath: up and dn currents parted by 8 to 14 %

## What failed
With the PMOS source biased from a plain diode mirror (an NMOS unit leg into a PMOS diode), the DC
sweep of the pump output gave up 153 uA against dn 166 uA at vs = vcm at tt, and 138 against 157 uA
at the slow corner, against the specification's 2 %.

## Cause
Channel-length modulation of the 0.5 um sources: the PMOS diode runs at Vsg of about 0.7 V while the
up source sees 0.55 V, and the two mirrors do not move together over the corners. A first replica
amplifier then left 5 % because the pump's 4 um and 8 um switch fingers dropped less voltage than the
1/8-width replica devices in the mirror legs.

## Fix
- A 1/8 replica pump with both sources on, and a five-transistor OTA that moves the PMOS gate until
  the replica's midpoint equals vcm.
- Every pump branch is eight copies (m=8) of the same unit source, switch and enable device that
  each mirror leg holds once, so the drops match exactly.

Up and dn now agree within 0.4 % at vcm at tt, slow and fast (a hand-run DC sweep, since retired).
