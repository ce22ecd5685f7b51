# Controller

The controller runs on the buffered reference (ref) and sequences the loop: it waits for the bias,
starts the oscillator, finds the coarse band and the fine code by frequency counts, then tracks
with the bang-bang integral path and its sigma-delta modulator (rtl/integral_path.sv,
doc/integral_path.md). It holds a small register block for the host. Every flop is reset by
rst_n; the feedback counter runs in the fb domain and crosses into the ref domain in Gray code.

| file | module | content |
|---|---|---|
| rtl/controller.sv | controller | sequencer, code multiplexing, instances |
| rtl/controller_registers.sv | controller_registers | host registers, sticky loss-of-lock flag, read multiplexer |
| rtl/feedback_counter.sv | feedback_counter | fb-domain counter, Gray crossing on the falling clk edge, running edge count, 1024-cycle count window |
| rtl/code_search.sv | code_search | binary search and neighbour comparison, one instance for coarse and one for fine |
| rtl/lock_detector.sv | lock_detector | lock windows of signs and feedback edges, slip, rail and count checks |
| rtl/integral_path.sv | integral_path | accumulator and sigma-delta |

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
| pp_en | out | 1 | proportional path enabled: TRACK and not pp_off |
| vco_en | out | 1 | bias and oscillator enabled, CTRL.enable |
| locked | out | 1 | copy of STATUS.locked |
| lol | out | 1 | copy of STATUS.lol |
| calfail | out | 1 | copy of STATUS.calfail |

## Parameters

The register reset values are module parameters, so that a top level can bring the controller up
with its own power-on settings.

| parameter | default | register |
|---|---|---|
| CTRL_RESET | 8'h00 | CTRL |
| LOOP_RESET | 8'h03 | LOOP |
| COARSE_RESET | 8'd16 | COARSE_SET |
| FINE_RESET | 8'd128 | FINE_SET |
| FRAC_RESET | 8'd0 | FRAC_SET |

With CTRL_RESET = 8'h15 (enable, manual and warm) the controller enters TRACK at the second rising
clk edge after rst_n rises, and fine and dith follow FINE_RESET and FRAC_RESET from reset on,
because the accumulator's reset value is the manual code whenever CTRL_RESET has manual set.

## Registers

Every field resets to the product default in the last column. Writes to STATUS other than the lol
bit, and writes to COARSE and FINE, are ignored. CTRL bit 7 and STATUS bits 3 and 7 read 0.

| addr | name | bits | access | meaning | default |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable | rw | start the sequence; low holds RESET | 0 |
| | | 1 ndiv31 | rw | divide ratio 31 (1) or 32 (0); a change returns to BAND_SEARCH | 0 |
| | | 2 manual | rw | take the codes from COARSE_SET, FINE_SET and FRAC_SET, skip the searches, never return to BAND_SEARCH | 0 |
| | | 3 pp_off | rw | hold the proportional path off in TRACK (open-loop measurement) | 0 |
| | | 4 warm | rw | skip BIAS_WAIT and VCO_START (bias and oscillator already settled) | 0 |
| | | 6:5 lock_win | rw | lock-detector window: 32 >> lock_win cycles | 0 (32 cycles) |
| 1 | LOOP | 5:0 ki | rw | integral gain in accumulator LSB a cycle | 3 |
| | | 7:6 acq | rw | length of the acquisition phase (x64, then x8 for its last quarter): 256 >> (2 acq) cycles (256, 64, 16, 4) | 0 (256 cycles) |
| 2 | COARSE_SET | 4:0 | rw | coarse band in manual mode | 16 |
| 3 | FINE_SET | 7:0 | rw | fine code in manual mode | 128 |
| 4 | STATUS | 0 locked | r | lock detector set | |
| | | 1 lol | r, write 1 to clear | loss of lock seen since last cleared; reads leave it | |
| | | 2 calfail | r | calibration failed: the target lies outside every band; cleared when the sequence next leaves RESET | |
| | | 6:4 state | r | RESET 0, BIAS_WAIT 1, VCO_START 2, BAND_SEARCH 3, FINE_SEARCH 4, TRACK 5, FAIL 6 | |
| 5 | COARSE | 4:0 | r | coarse band in use | |
| 6 | FINE | 7:0 | r | integer fine code in use | |
| 7 | FRAC_SET | 7:0 | rw | fraction of the manual fine code, in 1/256 of a step (top bits of the accumulator's 13-bit fraction) | 0 |

## States

| state | code | pp_en | coarse | accumulator | leaves for |
|---|---|---|---|---|---|
| RESET | 0 | 0 | COARSE_SET | held at the start code | BIAS_WAIT, or with warm BAND_SEARCH (TRACK if manual), one edge after enable |
| BIAS_WAIT | 1 | 0 | COARSE_SET | start code | VCO_START after 64 cycles |
| VCO_START | 2 | 0 | COARSE_SET | start code | BAND_SEARCH (TRACK if manual) after 256 cycles |
| BAND_SEARCH | 3 | 0 | code under test | 128.0 | FINE_SEARCH |
| FINE_SEARCH | 4 | 0 | band found | code under test | TRACK, or FAIL |
| TRACK | 5 | !pp_off | band found (COARSE_SET if manual) | integrating | BAND_SEARCH on loss of lock or a ratio change, unless manual |
| FAIL | 6 | 0 | held | held | RESET when enable is cleared |

The start code is {FINE_SET, FRAC_SET} with manual set and 128.0 without. A low enable returns
every state to RESET at the next edge. vco_en follows CTRL.enable, so it is high in every state
after RESET and stays high in FAIL. VCO_START lasts 256 cycles (2 us), which covers the start-up
of the oscillator and the divider with margin. The first edge after rst_n rises only arms the
sequencer, because the release of rst_n is asynchronous to clk.

- BAND_SEARCH holds pp_en low and fine at 128 and searches the coarse band by counts of feedback
  cycles over 1024 reference cycles (3.9 MHz a count at 4 GHz). After the binary search the band
  and its two neighbours are compared and the one nearest 1024 counts is kept. FINE_SEARCH then
  searches the fine code the same way.
- Calibration fails when the target lies above the highest band with fine at 255 or below the
  lowest band with fine at 0. STATUS.calfail is set and the controller waits in FAIL until
  enable is cleared.
- TRACK raises pp_en, runs the integral path with KI x64 for the first three quarters of the
  acquisition phase, KI x8 for its last quarter and KI after, and KI x8 again while 512 or more
  bang-bang signs in a row are equal.
- A change of ndiv31 in CTRL returns the controller to BAND_SEARCH, in either direction. The
  two targets are 125 MHz apart, far beyond the proportional path's reach of about 30 MHz, and
  the bang-bang samples carry no frequency information once the phase slips.
- Loss of lock in TRACK also returns it to BAND_SEARCH, unless manual is set.
- TRACK may start at any phase of the feedback against the reference. The divider's fb is high
  for 48 to 50 % of its period (divider bench, every corner), so the bang-bang flop reads the
  sign of the error correctly over the whole cycle except within about 0.2 ns of the half-cycle
  point (benches/bbflop_acq.sp).

## Frequency count

The feedback counter is a 12-bit binary counter on the rising edge of fb. Its next value is also
registered in Gray code, and only that register leaves the fb domain, so each fb edge changes one
bit and a sample taken during a change reads either the old or the new count. Two flops on the
falling edge of clk synchronise the Gray word. In lock the fb rising edges sit within a few ps of
the rising clk edges, so the falling edge samples half a reference period (4 ns) away from every
change: it reads the exact count and no flop of the synchroniser sees its input move. Out of lock
a sample can go metastable, and it has a full period to resolve before the second flop. The word
is decoded to binary and registered on the next rising edge, half a period later, as the running
edge count `edges` in the ref domain, 1.5 periods after its sample.

A count is the difference of two values of `edges` taken 1024 reference edges apart. Both values
see the same synchroniser latency, so it cancels, and the count is the number of feedback edges in
1024 reference periods: exact in lock, and rounded up or down (+-1 count) when the fb edges fall
near a falling clk edge. The 12 bits wrap only above 4096 edges a window, four times the
reference rate.

Each code change restarts the counter: the window starts 32 cycles (256 ns) after the new code
reaches the outputs, so the oscillator, the divider and the synchroniser have settled before the
first sample. One count takes 1058 cycles from the code change.

When fb stops (oscillator dead, divider stalled) every count is 0. The search reads that as an
oscillator too slow, raises every bit, ends at coarse 31 and fine 255 with a count below 1024,
and goes to FAIL with calfail set.

## Searches

Both searches use the same sequence on 5 (coarse) or 8 (fine) bits:

1. Binary search from the top bit: a trial bit is kept when the count is 1024 or less, so the
   result is the highest code that is not fast.
2. The result is counted again, then its lower and upper neighbours (a neighbour outside the
   code range is skipped).
3. A neighbour replaces the kept code only when its count lies nearer 1024 by more than one count,
   the count's own resolution. A search beyond the last band then ends on that band and not on a
   neighbour whose count happened to come out one higher.

The band search takes 8 counts (7 at either end of the range) and the fine search 11, in all
about 20100 cycles (161 us). Calibration fails when the fine search ends at coarse 31 and fine
255 with a count below 1024, or at coarse 0 and fine 0 with a count above 1024. The fine search
leaves the accumulator at the kept code with fraction 0, and TRACK starts from it.

A ratio change in BAND_SEARCH restarts the band search, and one in FINE_SEARCH returns to
BAND_SEARCH. Setting manual in either search goes to TRACK with the manual codes.

## Tracking

The acquisition phase runs for 256 >> (2 acq) rising edges from the edge that enters TRACK, with
the accumulator step at 64 KI for its first three quarters and 8 KI for its last quarter, and the
step is KI after it. The x8 quarter shrinks the x64 limit cycle (about 0.1 code) before the x1
step takes over: in the loop bench's settling run at slow the x1 step alone needed about 270
cycles of one bang-bang sign to work it off, and no lock window held both signs
(doc/notes/loop-lock-slow.md). The lock windows, and the slip check in lock, run from the edge
that enters TRACK; the count and rail checks start when the acquisition phase ends. All stop when
TRACK is left.

After the acquisition phase the step is 8 KI from the 512th equal sign in a row until the sign
reverses. A start phase near half a cycle off is pulled in by x64 late in the acquisition phase
and leaves a frequency offset of up to 4 codes, which the proportional path holds as a static
error of about 80 ps with one sign; the x1 step would need some 7000 cycles to walk it off
(doc/notes/logic-track-phase.md). In lock the lock windows hold both signs every 16 or 32
cycles, and under a 10 ps phase modulation down to 0.2 MHz the runs stay well short of 512, so
the transfer is that of the x1 loop. The count `same_sign` restarts when TRACK is entered.

## Lock and loss of lock

Lock is decided from the tracking loop itself, so that it can set within about 100 cycles. The
detector works in windows of 32 >> lock_win cycles that run back to back. In each window it
collects the retimed signs that the accumulator uses, and it counts the feedback edges as the
difference of `edges` at the window's two ends. A window is exact when it holds as many feedback
edges as it ran cycles, and good when it is exact and holds both signs. From the start of TRACK,
four good windows in a row set locked, so lock can set while the acquisition phase's x64 steps
still run: their limit cycle crosses zero every few cycles once the step has settled. Any other
window clears the run of good windows but not locked. Until 2026-12-27 the windows started only
when the acquisition phase ended, so lock could not set before edge 322 of a 256-cycle
acquisition with 16-cycle windows (doc/notes/lock-in-acquisition.md).

A window that is not exact is a slip: the feedback has gained or lost a whole cycle against the
reference. A held sign alone is no slip. Near an integer fine code the sigma-delta pulses only
every few tens of cycles and the proportional path brings the feedback edge back to the bang-bang
threshold from one side over 40 to 70 cycles, so in lock one sign can hold for two or more 32-cycle
windows with the phase error within 2 ps. A beat between feedback and reference puts both signs
into every window but slips a cycle in most of them, so it sets no lock (doc/notes/rtl-slip-rule.md).

The edge count reaches the detector 2.5 periods after its sample, and a sign 2 periods after its
reference edge, so a slip in a window's last cycles shows in the next window; the windows of edges
still follow one another without a gap.
A window's length is the cycles it ran, so a write of lock_win within a window is no slip.

Loss of lock is any of:

| check | rule | armed |
|---|---|---|
| count | a feedback count differs from 1024 by more than 2 | from the end of acquisition; windows of 1024 cycles every 1058 |
| slip | a lock window whose feedback edges differ from its cycles | while locked; slips are expected while the loop pulls in |
| rail | fine at 0 or at 255 for 256 cycles in a row | from the end of acquisition |

In lock a slip shows within one or two lock windows, long before a count; the count check judges
the frequency before lock has set.

A loss of lock clears locked and restarts the lock windows and the rail count. It sets the
loss-of-lock flag in STATUS, which is sticky: a write of 1 to its bit clears it, and reads leave
it unchanged, because the register port has no read strobe and a host may leave addr at STATUS.
A loss of lock in the cycle of a clearing write sets the flag. Without manual the controller
returns to BAND_SEARCH. With manual it stays in TRACK, and lock can set again.

## Manual mode

With manual set the controller takes its codes from the registers and never searches:

- coarse follows COARSE_SET in every state except FAIL;
- the accumulator holds {FINE_SET, FRAC_SET, 5'b0} before TRACK, and a write of FINE_SET or
  FRAC_SET in TRACK reloads it at the next edge;
- a ratio change and a loss of lock leave it in TRACK.

With pp_off and KI = 0 this gives the open-loop codes for tuning measurements. Clearing manual in
TRACK keeps the codes in use, and a later loss of lock or ratio change starts a search.

## Co-simulation wrapper

`rtl/controller_cosim.sv` puts the controller behind one input vector and one output vector for
the d_cosim model of ngspice, whose port order then cannot depend on the tool:

| vector | bits |
|---|---|
| in[3:0] | {fb, early, rst_n, clk} |
| out[19:0] | {calfail, lol, locked, vco_en, pp_en, ndiv31, coarse[4:0], dith, fine[7:0]} |

| parameter | default | function |
|---|---|---|
| CTRL, LOOP, COARSE, FINE, FRAC | 8'h00, 8'h03, 16, 128, 0 | register reset values |
| WRITE_CTRL | -1 | CTRL value written at the first rising edge after reset (-1: none) |
| WRITE_LOOP | -1 | LOOP value written at the second rising edge after reset (-1: none) |

rtl/lock_hold_cosim.sv wraps controller_cosim for the loop bench's settling run with one more
output above out[19:0], held, which rises once locked has stayed high with lol low for HOLD
reference edges (default 100); the deck stops there, so the run's last HOLD cycles are all in
lock. The counter is a bench instrument, no part of the controller
(rtl/tb/lock_hold_cosim_tb.sv).

The writes go through the register port, so a deck can shorten the acquisition phase and the lock
window as a host would. benches/wakto/controller.py builds the image (`compile_controller_cosim`)
and writes the deck lines (`controller_lines`): adc bridges at mid supply on the inputs, the
d_cosim instance, and dac bridges into one kit sg13g2_buf_1 on every output.

## Verification

| command | what it checks | result (2026-12-22, commit dfd2aa1) |
|---|---|---|
| `make -C rtl test` | rtl/tb/controller_tb.sv: reset values, register access, manual start through BIAS_WAIT and VCO_START and from reset values, pp_off, lock; a held sign with exact counts is no slip, a window with a missing or an extra fb edge is; a cycle slip in lock before any count; fb edges 2 ps either side of the rising clk edge hold lock; a beat sets no lock; sticky lol with addr held at STATUS, rail and count losses, band and fine search on a behavioural oscillator, ratio changes, loss of lock in automatic mode, calfail too slow, too fast and with fb stopped, counts at four fb periods and one Gray bit per fb edge; lock after four 16-cycle windows inside a 256-cycle acquisition phase, held into x1 tracking. rtl/tb/lock_hold_cosim_tb.sv: held rises 20 edges after lock and falls with reset | 85 passed, 0 failed; lock_hold_cosim_tb 4 passed (2026-12-27, fresh-clone run of 9aa0459) |
| `make -C rtl reset` | rtl/tb/reset_tb.sv: every output bit of three controllers (product defaults, enabled from reset, manual warm start) in reset and at both clock edges of the first 400 cycles | reset_unknowns = 0 |
| `make -C rtl synth` | yosys (read_slang, generic synth): no latch, design check clean | 1827 cells, 325 flops |
| `make -C model logic` | the controller closed around the loop model, 16 cases (doc/model.md) | failures = 0 |
| `pytest tests/test_cosim.py -k cosim_controller` | tests/cases/cosim_controller.sp, ngspice with d_cosim between kit cells (tt, 27 C, 150 cycles): manual codes, pp_en at the second edge, lock with 4-cycle windows, dither at FRAC_SET 128 | passed, 40 s, on commit 4a020f2; not run since the slip rule changed |

The new slip tests fail against the earlier rule (held sign for two windows): a held sign with
exact counts, an extra edge, the slip in lock and the beat. The test of fb edges on the rising clk
edge fails with the Gray word sampled on the rising edge: windows come out an edge short or long
as the fb edge falls before or after the clk edge, and lock never sets.

The testbench's fb is a behavioural clock: a fixed period, stopped, or an oscillator over the
codes (4 GHz (1 + 0.012 (coarse - 19.4) + 0.0004 (fine + dith - 128)) divided by 31 or 32). The
closed loop around the model is a separate bench. The reset test was seen to fail: with the
reset of the lock detector's locked flop removed it printed reset_unknowns = 8.
