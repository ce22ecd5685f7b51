# Controller

The controller runs on the buffered reference. Only its integral path and sigma-delta modulator
are built so far (rtl/integral_path.sv, doc/integral_path.md); the loop decks start it from
preset codes. This page holds the rules that the rest of it must follow when it is built.

## States

RESET, BIAS_WAIT (64 cycles), VCO_START, BAND_SEARCH, FINE_SEARCH and TRACK, as in the plan.

- A change of ndiv31 in CTRL returns the controller to BAND_SEARCH, in either direction. The
  two targets are 125 MHz apart, far beyond the proportional path's reach of about 30 MHz, and
  the bang-bang samples carry no frequency information once the phase slips.
- Loss of lock in TRACK also returns it to BAND_SEARCH, unless manual is set in CTRL.
- TRACK may start at any phase of the feedback against the reference. The divider's fb is high
  for 48 to 50 % of its period (divider bench, every corner), so the bang-bang flop reads the
  sign of the error correctly over the whole cycle except within about 0.2 ns of the half-cycle
  point (benches/bbflop_acq.sp).

## Registers

The loss-of-lock flag in STATUS is sticky. A write of 1 to its bit clears it; reads leave it
unchanged, because the register port has no read strobe and a host may leave addr at STATUS.

## Verification still to build

- Logic bench around the model: a ratio change in each direction while locked, ending locked at
  the new ratio.
- Logic bench: addr held at STATUS while lock is lost; the flag stays set until written.
- Model: the bang-bang decision taken from the level of fb at the reference edge, as the flop
  does, with TRACK entered from phases across the whole cycle.
