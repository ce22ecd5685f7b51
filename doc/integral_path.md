# Integral path and sigma-delta modulator

The integral path turns the bang-bang sign into the fine code of the oscillator. Each reference
cycle it adds KI to a 21-bit accumulator when the feedback lags and subtracts KI when it leads.
The upper 8 bits drive the fine bank directly (`fine_int`), and a first-order sigma-delta on the
lower 13 bits drives the single dither unit (`dith`), so the bank sees `acc/8192` on average.
One accumulator LSB is Kf/8192. The logic is `rtl/integral_path.sv` and runs on the reference
clock.

## Ports

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | reference clock, 125 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| early | in | 1 | bang-bang flop output, 1 = feedback leads (oscillator fast) |
| run | in | 1 | 1 = integrate, 0 = hold |
| acq | in | 1 | 1 = acquisition gain, KI x64 |
| ki_x8 | in | 1 | 1 = KI x8: the acquisition's last quarter, or a run of 512 equal signs in tracking (acq rules over it) |
| ki | in | 6 | KI in accumulator LSB, 1..63 |
| load | in | 1 | 1 = load `preset` on the next rising edge (over `run`) |
| preset | in | 21 | load value |
| fine_int | out | 8 | `acc_q[20:13]` |
| dith | out | 1 | sigma-delta carry, registered |
| acc_q | out | 21 | accumulator, for benches |
| sign_early | out | 1 | retimed sign the accumulator uses, for the lock detector |
| sign_valid | out | 1 | a captured sign has been retimed since reset |

The parameter `RESET_ACC` (default 0) is the accumulator value while `rst_n` is low. Every
register has a known value in reset.

## Timing

The sign is captured on the falling edge of `clk`, which gives the bang-bang flop 4 ns to resolve,
and retimed on the rising edge before it reaches the adder.

| event | time |
|---|---|
| flop decides on the phase at reference edge n | n |
| sign captured | n + 1/2 |
| sign retimed | n + 1 |
| accumulator, `fine_int` and `dith` change | n + 2 |

From capture to the accumulator this is 1.5 cycles. A sign that changes just after a falling edge
waits one more cycle. The model carries the same delay. After reset the accumulator holds until a
captured sign has been retimed (the first two rising edges when reset ends with the clock low), so
the reset values of the capture registers never reach the sum.

## Accumulator

- `acc += step` when late, `acc -= step` when early, with `step = ki`, `8*ki` (ki_x8) or `64*ki` (acq).
- The sum saturates at 0 and 2^21 - 1; it never wraps.
- `run = 0` holds the accumulator while the capture registers and the modulator keep running.

## Sigma-delta

A 13-bit phase register adds `acc_q[12:0]` every cycle and its registered carry is `dith`. With
the accumulator held, `dith` is high in exactly `acc_q[12:0]` of every 8192 consecutive cycles.
Its quantisation noise is first-order shaped and sits mostly near fref/2.

## Co-simulation wrapper

`rtl/integral_cosim.sv` puts the path behind one input vector `in[2:0] = {early, rst_n, clk}` and
one output vector `out[8:0] = {dith, fine_int[7:0]}` for the d_cosim model of ngspice. Its
parameters set the rest:

| parameter | default | function |
|---|---|---|
| KI | 1 | KI in LSB |
| ACQ_CYCLES | 256 | rising edges after reset with the acquisition gain, the held ones included: x64 for three quarters, x8 for the last |
| PRESET | 21'h100000 | accumulator after reset (fine code 128) |

`run` is tied high and `load` low; the accumulator starts at `PRESET` through `RESET_ACC`, so the
fine code never passes through 0 after reset. The ngspice side is described in
`doc/notes/rtl-cosim.md`.

## Verification

`make -C rtl test` runs `rtl/tb/integral_path_tb.sv` in Icarus (iverilog -g2012). It checks reset
values and unknowns, the hold until the first captured sign, load, the sign in both directions,
the x1, x8 and x64 steps (exactly 8 and 64 times apart, x64 over x8), saturation and hold at both ends, `run = 0`, the
dither count over 8192 cycles for the fractions 1234 and 6977, and the capture edge. Its last
line reads `N passed, M failed`, and it exits non-zero on a failure. `make -C rtl cosim` runs
`tests/test_cosim.py`, which compiles the wrapper and runs the d_cosim deck between kit cells.
