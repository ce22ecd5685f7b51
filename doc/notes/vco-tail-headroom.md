# Oscillator: tail in triode and swing below 0.8 V at the slow corner

The first core (NMOS 16 um, PMOS 32 um, L = 0.26 um, tail mirror 33:1 for 3.3 mA) drew 1.2 mA at
tt. Between 1.2 V rails the PMOS source-gate voltage, the NMOS gate-source voltage and the tail
share about 1.2 V, and with those widths the pair's CM sat at 0.59 V and the tail at 48 mV, deep
in triode. Widening the pair and setting the mirror to 20:1 gave 0.93 V differential at tt but
0.72 V at the slow corner (1.14 V, 125 C).

The tank also limits the current that can be used: with Q near 8 (estimate) its parallel resistance is
about 400 ohm, so 3.3 mA would need 1.7 V of differential swing, beyond the rails. Above about
2 mA the tail is pushed into triode each cycle whatever its ratio.

Fix: NMOS 64 um and PMOS 96 um (both L = 0.26 um) lower the gate-source voltages and raise the
tail, and the mirror is 32:1. The core draws 2.7 mW at tt (below the 4 mW budget, as the swing
is voltage limited) and gives 0.83 V differential at the slow corner in band 16.

Still open: in the lowest bands at the slow corner the tank's loss is higher and the swing is
0.73 V (band 0). A 40:1 mirror gave only 0.78 V there in a hand run, because the tail is already
near triode; the next step is more headroom in the core, not more current.
