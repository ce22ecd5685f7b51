# Integral path in ngspice through d_cosim

The integral path runs inside ngspice 45 as an XSPICE `d_cosim` instance that hosts Icarus 13
(`ivlng.so` and `ivlng.vpi` in /usr/local/lib/ngspice). The deck `tests/cases/cosim_integral.sp`
drives it from a kit inverter and reads it through kit buffers; `tests/test_cosim.py` builds the
image, runs the deck and compares the codes with the register pipeline.

## Model and instance lines

The lines that work:

```
.model integral d_cosim simulation="ivlng" sim_args=["/work/main/build/rtl/cosim_integral.vvp"] delay=10p
aintegral [d_early d_rst_n d_clk] [d_dith d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] integral
```

- The image is built with `iverilog -g2012 -Pintegral_cosim.KI=32 -Pintegral_cosim.ACQ_CYCLES=32
  -Pintegral_cosim.PRESET=1050010 -o build/rtl/cosim_integral.vvp rtl/integral_cosim.sv
  rtl/integral_path.sv`. Both files carry `timescale 1ns/1ps`, which ivlng needs.
- `sim_args` holds the absolute path of the image. A relative path is taken from ngspice's working
  directory, which is a run folder under signoff and pytest. The committed deck writes
  `$ROOT/build/rtl/cosim_integral.vvp`; signoff replaces `$ROOT` by the project root in the decks
  it runs, and the test makes the same replacement.
- Each bracket lists the bits of one Verilog port vector, most significant bit first:
  `[d_early d_rst_n d_clk]` is `in[2:0] = {early, rst_n, clk}` and the output list is
  `out[8:0] = {dith, fine_int[7:0]}`. The wrapper has one input and one output vector, so the
  order never depends on how a tool lists ports.
- A missing image is no error. ngspice prints "X.vvp: Unable to open input file" and
  "mismatched XSPICE/co-simulator input counts: 3/0", runs with every output at 0 and exits 0.
  The test fails on either message, and any deck with d_cosim should check that a code moves.
- `delay` is the d_cosim output delay (default 1 ns). At 1p ngspice warns "output scheduled with
  impossible delay (-2e-15)" for the first output event at 1 ps; 10p gives no warning.

## Bridges

| bridge | settings | reason |
|---|---|---|
| adc_bridge (clk, rst_n, early) | `in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p` | one threshold at mid supply; the 1 ns default delays would shift every edge |
| dac_bridge (fine_int, dith) | `out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p` | rail levels into sg13g2_buf_1 inputs |

The clock comes from a pulse source (100 ps edges) behind 50 ohm and 5 fF into sg13g2_inv_1; the
early level goes through 50 ohm into sg13g2_buf_1. Each output buffer carries a 10 fF wire
estimate.

## Time step

An adc_bridge sees a crossing at the first time point past it, so an edge reaches the logic up to
one step late. The deck was run at four maximum steps (tt models, 27 C, 2000 reference cycles):

| max step | fine_reset | fine_early | fine_late | dith_avg | level_avg | wall time |
|---|---|---|---|---|---|---|
| 50 ps | 127 | 118 | 120 | 0.79034 | 120.7903 | 191 s |
| 100 ps | 127 | 118 | 120 | 0.79032 | 120.7903 | 133 s |
| 200 ps | 127 | 118 | 120 | 0.79028 | 120.7903 | 98 s |
| 500 ps | 127 | 118 | 120 | 0.79017 | 120.7902 | 73 s |

The register pipeline gives 127, 118, 120, 0.79036 and 120.79036. The codes do not move with the
step, and the averages stay within 0.0002 of the pipeline. The deck's early edges sit 2.5 ns from
the capturing falling edge. In the loop the flop's output may come as late as the specification's
3.5 ns clock-to-q, 0.5 ns before the capture, so a loop deck keeps its maximum step at 100 ps or
less. The committed deck uses 100 ps.

## Run time

2000 reference cycles (16 us) take 133 s of wall time at a 100 ps step on one thread, and the
whole pytest case (compile and run) 132 s. The same logic with ideal sources and no kit cells runs
the 16 us in 7 s, so the kit cells set the time, not d_cosim. Times come from a shared machine: an earlier set of
the same runs took up to 1.7 times as long, and a run at `delay=1p` took 129 s at 100 ps.

## Problems met

- A `save` list without `v(vdd)` made `let half = v(vdd)/2` fail after the run, and every
  measure with it. The save list now holds `v(vdd)`.
- `before` is a SystemVerilog keyword; Icarus reports it only as a syntax error in a variable
  list. The testbench names its samples `acc_start`, `acc_one` and `acc_two`.
