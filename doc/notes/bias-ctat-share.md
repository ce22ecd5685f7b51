# bias: a resistor across the core diode gave no falling share

## What failed
The first cut of the pump reference put an rppd resistor from the gate of the constant-gm diode to
ground, expecting a Vgs/R current that falls with temperature. The reference still rose from 13.8 to
25.8 uA between -40 and 125 C.

## Cause
The diode's gate voltage is not a threshold: it carries the core's own rising current, and it rose
from 0.455 to 0.535 V over the range, so the resistor added a rising share.

## Fix
A separate threshold-referenced branch: a wide NMOS (20 um / 1 um) runs near threshold from a copy of
the core current, and a second NMOS holds its gate-source voltage across a 21 kohm rppd. That current
falls by about 20 % from -40 to 125 C. The pump reference is 0.285 parts core share and 1.04 parts
threshold share (in units of the core's 6 um mirror), which is flat within 4.1 % at tt.
