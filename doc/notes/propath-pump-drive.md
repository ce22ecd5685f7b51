# propath: gated pump switches swallowed short pulses at the slow corner

## What failed
The first cut gated the detector's up and dn with en through a kit NAND and NOR before the source
switches. At the slow corner a planted 100 ps up pulse pulled the PMOS switch gate only from 1.14 V to
0.78 V, and the hold node moved by 1.8 mV instead of about 20 mV.

## Cause
Two kit stages in front of a wide switch gate turn a 100 ps pulse into a runt at 1.14 V and 125 C.

## Fix
upb and dn from the detector now drive the PMOS and NMOS source switches directly. en acts through
series enable devices between each switch and its rail (12 um PMOS, 6 um NMOS, static in operation),
and the diode legs of the mirrors carry 1/8 replicas of both series devices. up and dnb drive dummy
gates of the same size so that the detector's two outputs of each pair are loaded alike. The slow
corner now gives 20 mV for the same pulse.
