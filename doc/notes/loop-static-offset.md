# Settling run: static phase error of -58 ps

The settling run at tt (phase-domain oscillator, transistor detectors and proportional path,
controller in d_cosim) settled from the planted +200 ps to about -58 ps within 30 cycles and
then crept towards zero at the integral path's rate, so the largest error over the last 100 of
150 cycles was near 60 ps against the specification's 20 ps.

Cause: at zero phase error the proportional path stepped vh by about +11 mV a cycle (the up
source node of the pump carried more charge back onto the pump output than the dn side after
the detector's reset pulse). The loop holds that push, Kvp x 11 mV = 1.1 MHz, as a static
error of 11 mV / 0.20 mV/ps = 55 ps until the integral path moves the fine code by about one
unit, which takes 100 or more cycles even at the acquisition gain. A second, smaller part came
from the oscillator fit, which took vh = 0.6 V while the bias block's vcm is 0.6016 V at tt.

Fix: the pump's dn source node got a 32 fF cap that evens the two tails (propath-offset.md):
the zero-error step fell to 2.4 mV at tt, -0.5 mV at slow and 4.1 mV at fast. The oscillator is
now fitted at the bias block's own vcm, measured by an operating point at the corner, and the
settling run starts the controller as it enters tracking, with KI = 3 and the x64 acquisition
gain.
