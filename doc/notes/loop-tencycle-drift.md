# Ten-cycle run: open-loop reference drifted

The ten-cycle run judges its closed loop against an open loop started from the same codes. In the
first loop's sign-off run that open loop drifted over the nine judged cycles by +11 ps at tt, by
+81 and +86 ps at slow and by -94 and -108 ps at fast, so the run did not start in lock: at slow,
N = 32, the closed error grew from 100 to 147 ps while the correction row passed against the
drifting reference.

Cause: two things put the whole transistor deck off N x fref.

- The preset fine code came from the tank fit, whose 16-cycle tank runs start from a kick. In the
  whole deck the tank's start kicks the varactor gates, which are AC-coupled and biased through
  their resistors: at tt they fell from 1.046 V to 0.984 V and recovered with a time constant of
  about 23 ns (1.030 V after 34 ns). The oscillator's frequency followed them, so the open loop
  ran off frequency and kept moving over the judged window. Started as the tank bench starts,
  the deck at N = 31 ran a feedback period of 7995.1 ps; started past the kick, 8001.6 ps, steady
  within 0.1 ps a cycle.
- The hold node and the sampling capacitor's plates started from the operating point with the
  1 Gohm node shunt, not from vcm as in the settling run, so vh moved in the first cycles.

Fix: the ten-cycle run now aims the whole deck itself.

1. A 13 ns start run at the fitted code rounded measures the varactor gates' kick.
2. An aim run at the same code starts the gates above their rest by that kick (carried back to
   zero time along the recovery) and vh and both plates of Cs at vcm, holds the integral path
   (KI = 0, no dither) and measures the feedback period after 12 ns. The preset code, fraction
   included, is the rounded code moved by the period's error over the tank fit's Kf.
3. The open and closed runs start from that state and preset, and differ only in CTRL.pp_off.
   The open run's errors are the reference, and the least-squares slope of its errors over the
   judged cycles is printed as `open_drift_ps` (ps a cycle).

Cost at tt, one thread each: the start run about 2.5 minutes and the open run about as long as
the closed one (17 minutes CPU at 100 ns), side by side with it.
