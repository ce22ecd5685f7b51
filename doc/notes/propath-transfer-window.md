# propath: phiT closed at the slow corner with td = 1.6 ns

## What failed
With refd 1.6 ns after ref, the transfer phase phiT runs from refd plus two gap delays to the falling
edge of ref at 4 ns. At the slow corner (ss, 1.14 V, 125 C, rppd and cmim at wcs) the RC delay grew to
2.0 ns and the gates in the non-overlap ring slowed by about 1.5, so phiT shrank to 0.71 ns against the
specification's 1.2 ns. The phases bench also measured a negative phiR-to-phiP gap there, because the
end of phiR, tied to refd, had moved past the start of the next phiP.

## Cause
The transfer window is what is left of the 4 ns high half of ref after td and after the ring's dead
time. Both grow at the slow corner, and the dead time (two gaps of at least 250 ps at the fast corner)
cannot shrink, so a 1.6 ns td leaves no room.

## Fix
- td is now about 0.9 ns at tt (0.71 ns fast, 1.25 ns slow). phiP's bottom plate still opens about
  0.9 ns after the reference edge at the fast corner, after the last pump pulse of the linear range
  (0.3 ns of error plus the detector's reset pulse).
- The end of phiR no longer hangs on refd. A second RC and Schmitt trigger (refd2, about 1.6 ns at tt)
  ends the reset phase, and phiP waits one delay after phiR only, so the reset keeps its own window.
- The late copies rise with their early copies (the OR takes the early phase before its driver).

phiT is now 2.13 ns at tt, 1.49 ns at slow, 2.61 ns at fast and 1.38 ns at the slow corner taken to
-40 C; the narrowest gap is 0.34 ns (fast).
The phases bench prints td_ns, td2_ns and phip_start_ns (the start of phiP relative to the reference
edge) next to the judged widths and gaps.
