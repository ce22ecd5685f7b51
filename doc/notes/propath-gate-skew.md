# propath: skewed complementary gate edges kicked the hold node

## What failed
With phit from a kit buffer and phitb from a kit inverter, vh showed spikes of 40 to 80 mV at each
transfer edge and a peak-to-peak ripple of 85 mV over a cycle (tt, no pump pulse).

## Cause
The buffer has one stage more than the inverter, so the NMOS switch and its PMOS partner (and the
dummies, driven from the opposite phase) moved about 30 ps apart. Their channel charge and overlap
coupling then arrive one after the other instead of cancelling.

## Fix
Each phase now has a complementary driver (propath_cdrv): the even path is two inverters, the odd path
an always-on pass gate and one inverter, and a cross-coupled pair of small inverters pulls the two
crossings together. The ripple fell to about 19 mV peak-to-peak at tt, which is now mostly
sub-100 ps spikes at the transfer edges.
