# Controller

The controller runs on the buffered reference (ref) and sequences the loop: it waits for the bias,
starts the oscillator, finds the coarse band and the fine code by frequency counts, then tracks
with the bang-bang integral path and its sigma-delta modulator (rtl/integral_path.sv,
doc/integral_path.md). It holds a small register block for the host. Every flop is reset by
rst_n; the feedback counter runs in the fb domain and crosses into the ref domain in Gray code.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | buffered reference, 125 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divider output, counted in its own domain |
| early | in | 1 | bang-bang flop output, 1 when the feedback edge leads |
| addr | in | 3 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write strobe, sampled on the rising edge of clk |
| rdata | out | 8 | read data of the register at addr (combinational, no read strobe) |
| coarse | out | 5 | coarse band |
| fine | out | 8 | integer fine code |
| dith | out | 1 | sigma-delta output into the dither unit |
| ndiv31 | out | 1 | divide by 31 when high, 32 when low |
| pp_en | out | 1 | proportional path enabled (TRACK only) |
| vco_en | out | 1 | bias and oscillator enabled |
| locked | out | 1 | copy of STATUS.locked |
| lol | out | 1 | copy of STATUS.lol |
| calfail | out | 1 | copy of STATUS.calfail |

## Registers

Every field resets to the product default in the last column. The reset values are module
parameters, so that a top level can bring the controller up with its own power-on settings.

| addr | name | bits | access | meaning | default |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable | rw | start the sequence; low holds RESET | 0 |
| | | 1 ndiv31 | rw | divide ratio 31 (1) or 32 (0); a change returns to BAND_SEARCH | 0 |
| | | 2 manual | rw | take the codes from COARSE_SET, FINE_SET and FRAC_SET, skip the searches, never return to BAND_SEARCH | 0 |
| | | 3 pp_off | rw | hold the proportional path off in TRACK (open-loop measurement) | 0 |
| | | 4 warm | rw | skip BIAS_WAIT and VCO_START (bias and oscillator already settled) | 0 |
| | | 6:5 lock_win | rw | lock-detector window: 32 >> lock_win cycles | 0 (32 cycles) |
| 1 | LOOP | 5:0 ki | rw | integral gain in accumulator LSB a cycle | 3 |
| | | 7:6 acq | rw | length of the x64 acquisition phase: 256 >> (2 acq) cycles (256, 64, 16, 4) | 0 (256 cycles) |
| 2 | COARSE_SET | 4:0 | rw | coarse band in manual mode | 16 |
| 3 | FINE_SET | 7:0 | rw | fine code in manual mode | 128 |
| 4 | STATUS | 0 locked | r | lock detector set | |
| | | 1 lol | r, write 1 to clear | loss of lock seen since last cleared; reads leave it | |
| | | 2 calfail | r | calibration failed: the target lies outside every band | |
| | | 6:4 state | r | RESET 0, BIAS_WAIT 1, VCO_START 2, BAND_SEARCH 3, FINE_SEARCH 4, TRACK 5, FAIL 6 | |
| 5 | COARSE | 4:0 | r | coarse band in use | |
| 6 | FINE | 7:0 | r | integer fine code in use | |
| 7 | FRAC_SET | 7:0 | rw | fraction of the manual fine code, in 1/256 of a step (top bits of the accumulator's 13-bit fraction) | 0 |

## States

RESET, BIAS_WAIT (64 cycles), VCO_START, BAND_SEARCH, FINE_SEARCH and TRACK, as in the plan, and
FAIL after a calibration failure.

- BAND_SEARCH holds pp_en low and fine at 128 and searches the coarse band by counts of feedback
  cycles over 1024 reference cycles (3.9 MHz a count at 4 GHz). After the binary search the band
  and its two neighbours are compared and the one nearest 1024 counts is kept. FINE_SEARCH then
  searches the fine code the same way.
- Calibration fails when the target lies above the highest band with fine at 255 or below the
  lowest band with fine at 0. STATUS.calfail is set and the controller waits in FAIL until
  enable is cleared.
- TRACK raises pp_en, runs the integral path with KI x64 for the acquisition phase and KI after.
- A change of ndiv31 in CTRL returns the controller to BAND_SEARCH, in either direction. The
  two targets are 125 MHz apart, far beyond the proportional path's reach of about 30 MHz, and
  the bang-bang samples carry no frequency information once the phase slips.
- Loss of lock in TRACK also returns it to BAND_SEARCH, unless manual is set.
- TRACK may start at any phase of the feedback against the reference. The divider's fb is high
  for 48 to 50 % of its period (divider bench, every corner), so the bang-bang flop reads the
  sign of the error correctly over the whole cycle except within about 0.2 ns of the half-cycle
  point (benches/bbflop_acq.sp).

## Lock and loss of lock

Lock is decided from the tracking loop itself, so that it can set within about 100 cycles: after
the acquisition phase, four windows of lock_win cycles in a row must each hold both bang-bang
signs. Loss of lock is a feedback count that differs from 1024 by more than 2 over a 1024-cycle
window, one bang-bang sign held for a whole window twice in a row (a slip), or fine at 0 or 255
for 256 cycles. The loss-of-lock flag in STATUS is sticky: a write of 1 to its bit clears it, and
reads leave it unchanged, because the register port has no read strobe and a host may leave addr
at STATUS.
