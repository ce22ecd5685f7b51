# Oscillator: varactor gain moved by -31 % and +17 % over the corners

With the varactor gates tied straight to the tank, Kvp at band 16, fine code 128 and vh = 0.6 V
was 100 MHz/V at tt, 69 at the slow corner and 117 at the fast corner. The gate-source voltage
is the tank's CM minus vh plus the swing. The CM is 0.62 V at slow and 0.75 V at fast, and the
C-V step lies near 0.35..0.45 V, so at slow only the peaks of the swing reached inversion and
the slope above vh = 0.6 V fell to 44 MHz/V. The loop gain k follows Kvp and has a window of
0.070..0.105, so this spread alone would use it up.

Fix: the gates are coupled to the tank through 294 fF cmim and biased through 20 kohm rhigh at
0.875 vdd (1.05 V at tt) from an rhigh divider, which puts vh + Vth near the middle of the swing.
The gain then depends on the swing's amplitude rather than on the CM. A hand run at band 16
gave 105, 112 and 102 MHz/V (tt, slow, fast) with 13 um devices. The bias node relaxes with a
time constant of about 7 ns, which moves the period by 0.03 % over a 30-cycle run.
