# Controller flow

The controller (rtl/controller.sv and the modules it instantiates, doc/controller.md) goes through
the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) from RTL to a routed,
filled GDS, and then through the kit's KLayout DRC decks. The flow bench (`flow` in
signoff/wakto.toml) runs it and prints the four figures of the rows flow_setup, flow_hold, flow_drc
and flow_derate.

```
flow/run.sh                               # the whole flow, about 8 minutes on 2 cores
signoff sim signoff/wakto.toml flow       # the same through the bench, with its figures
python3 scripts/flow_plot.py              # doc/plots/controller_layout.png from the last run
```

| file | content |
|---|---|
| flow/run.sh | empties build/flow, runs ORFS's `make finish` with flow/config.mk, then the kit's main and extra DRC decks side by side |
| flow/config.mk | the design's ORFS settings (below) |
| flow/controller.sdc | clocks, derate, port budgets, the reset and the one crossing |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid, the global router's layer adjustment |
| flow/post_cts.tcl | after the tree: the SDC again with the tree built, then timing repair and legal placement |
| flow/fill.tcl | fill cells before detailed routing |
| flow/figures.tcl | in the final session: report_checks at each corner, and the constraints in force written back |
| benches/wakto/flowbench.py | the bench: runs flow/run.sh, times it, reads the reports (tests/test_flow_figures.py) |

Everything the flow writes is under build/flow: ORFS's logs, objects, reports and results
(WORK_HOME), the DRC decks' reports (build/flow/drc) and the tools' settings (HOME is
build/flow/home while it runs). The flow's `make lvs` fails as installed and is not used.

## Steps

1. Synthesis: Yosys with the slang front end reads the six synthesisable modules of rtl/Makefile's
   CONTROLLER list (not the cosim wrappers or testbenches) and maps them flat to the kit's cells.
2. Floorplan, I/O placement, power grid (the platform's TopMetal1/TopMetal2 ring and stripes and
   Metal1 rails), global placement with timing and routability, resizing, detailed placement.
3. Clock tree for clk and fb, then flow/post_cts.tcl: the SDC again with the tree built, setup and
   hold repair at both library corners, legal placement.
4. Global routing with the flow's repair of design rules, timing and antennas, fill cells, then
   detailed routing and its antenna check.
5. Final report: parasitics extracted with the platform's OpenRCX rules, IR drop, and
   flow/figures.tcl in the same session; the GDS merged with the cells' layouts.
6. The kit's DRC decks ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc: ihp-sg13g2.drc, the main
   rules, and rule_decks/sg13g2_maximal.drc, the extra rules) on 6_final.gds, flat, one thread each.
   Density is left out: it belongs to the chip that places the block and fills it.

## Settings

| setting | value | why |
|---|---|---|
| CORNERS | slow fast | the flow repairs and times both library corners in one session: setup at slow (1.08 V, 125 C), hold at fast (1.32 V, -40 C); the platform's Liberty for both |
| derate (SDC) | 0.95 early, 1.05 late, cells and nets, clock and data | on-chip variation, row flow_derate |
| CORE_UTILIZATION, PLACE_DENSITY | 60 %, 0.70 | a 288 um die; at 45 % (327 um) detailed routing took 302 s against 280 s |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cells' pin grid (0.48 um sites, 3.78 um rows); with them and the platform's layer adjustment, pin access took 130 s against 26 s, global routing 143 s against 34 s and detailed routing 467 s against 280 s (hand run of b10a2dc's settings less these two, 2026-12-25: 690 s wall, 1225 s CPU for ORFS alone, 0.0655 ns setup, 0.0613 ns hold) |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | 30 % of each layer held back for the detailed router (above) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the port budgets count from the built tree's mean arrival, so the SDC is read again after the tree (`set ::clock_tree_built 1`, the SDC under the name CONTROLLER_SDC since SDC_FILE is unset by then, repair_timing_helper, detailed_placement) |
| HOLD_SLACK_MARGIN | 0.05 ns | hold repaired with margin at the fast corner |
| FILL_CELLS, PRE_DETAIL_ROUTE_TCL | sg13g2_fill_1/2/4/8, flow/fill.tcl | no decap cells (they break M1.b); placed before detailed routing, so the router sees them |
| DETAILED_ROUTE_END_ITERATION | 20 | the router ends clean at its fifth iteration; the bound keeps a bad run short |
| NUM_CORES | 2 | the flow holds two slots of the machine's pool that the analog benches share (benches/wakto/cpu.py) |

## Constraints

flow/controller.sdc, with its reasons beside each constraint:

- **clk**, 8 ns: the buffered 125 MHz reference, high for 40 % of the period: the datasheet accepts a
  reference duty of 40 to 60 %, and the falling-edge captures see the earliest falling edge, 3.2 ns. **fb**, 6.88 ns: the divider's output at its highest,
  4.5 GHz / 31 (the divider counts right to 4.485 GHz at N = 31, row divider_range); it clocks only
  the feedback counter's binary and Gray registers. Uncertainty 0.1 ns setup, 0.05 ns hold.
- **Ports** count from the mean clock arrival at the registers (`at_mean_arrival clk` from signoff's
  sdc.tcl): the host's addr, wdata and we 2.4 ns (30 %) late and 0.1 ns early; early, from the
  bang-bang flop on the same reference edge, 2.0 ns late (row bbflop_clock_to_q) and 0.3 ns early
  (the fastest measured clock-to-q), captured on clk's falling edge; every output 2.4 ns before the
  next edge. Inputs are driven by sg13g2_buf_4, outputs load 10 fF.
- **rst_n** is asynchronous in both directions: the first clk edge after its release only arms the
  sequencer, and the fb registers leave reset on fb edges. Its recovery and removal against one
  edge are no requirement: `set_max_delay -ignore_clock_latency 4.0` from rst_n (every register
  leaves reset within half a reference period of the port) and `set_false_path -hold`.
- **fb to clk** is one crossing, the Gray count into two flops on clk's falling edge
  (rtl/feedback_counter.sv). Gray coding makes a sample read the old or the new count at any phase,
  so the edges' relation is no requirement; `set_max_delay -ignore_clock_latency 2.0` bounds the
  skew between the Gray bits far below an fb period, and keeps the change within a quarter period
  of the fb edge, so that in lock (fb edges on the rising clk edges) the falling edge samples a
  settled word. `set_false_path -hold` on the same crossing. There is no path from clk to fb.

Synthesis merges the top Gray bit with the top binary bit, which are equal, so gray_fb[11] is
binary_fb[11] in the netlist.

## Figures

Run of the tree of 1efe63e with the clock at a 40 % duty, early's budget at 2.0 ns and the row
bbflop_clock_to_q at 2.0 ns (`signoff sim signoff/wakto.toml flow --out build/flow_duty`,
2026-12-25 01:05 to 01:16, beside the loop bench at fast): setup slack 0.7677 ns at slow (0.9702
at fast), hold slack 0.0611 ns at fast (0.2138 at slow), drc_errors 0, derate_pct 5; 640 s wall,
832 s CPU. The 50 % run below stands for the rest of this section.

Run of commit b10a2dc, `signoff sim signoff/wakto.toml flow`, 2026-12-25 00:16 to 00:24, on this
machine beside two ngspice sessions (every row met). Commits are named as on the branch after it
took main's jitter work; the flow, RTL and bench files are those of the trees that ran.

| figure | value | row |
|---|---|---|
| setup_slack_ns | 0.0865 (slow; fast 0.2772) | flow_setup, at least 0 |
| hold_slack_ns | 0.0543 (fast; slow 0.1966) | flow_hold, at least 0 |
| drc_errors | 0: detailed route 0, antenna nets 0, kit main deck 0 (590 rules), extra deck 0 (272 rules) | flow_drc, at most 0 |
| derate_pct | 5 (0.95 / 1.05 on cells and nets, as OpenSTA wrote the final session's constraints back) | flow_derate, at least 5 |

Each slack is the least over both corners of the worst path of every path group, in the flow's
final session: parasitics from the platform's extraction rules, propagated clocks, the derate. The
worst setup path is early into its falling-edge capture flop (u_integral_path.early_fall): of the
half period, 4 ns, the bang-bang flop's budget takes 3.5 ns, the port and its input buffer 0.10 ns, the flop's
setup 0.19 ns, the uncertainty 0.1 ns and the capture flop's clock 0.02 ns ahead of the mean. The
worst hold path is at the fast corner, repaired to the 0.05 ns margin. The Gray crossing has
1.4 ns to spare on its 2 ns bound. check_setup found no unconstrained endpoint, no loop and no
unclocked register.

| quantity | value |
|---|---|
| cells after synthesis | 2564 (38,400 um2), 335 flip-flops |
| cells routed | 2519 standard cells, 39,588 um2 (fill aside): 335 flip-flops, 1779 logic, 118 inverters, 202 repair buffers, 58 clock buffers, 27 clock inverters |
| die, core | 288 x 288 um (82,961 um2), core 62,989 um2 |
| clock tree | clk 313 sinks, depth 3 to 4, 39 leaf buffers; fb 24 sinks, depth 2 |
| wire | 66,858 um after detailed routing (Metal2 32,605, Metal3 30,567, Metal4 3,280, Metal5 408), 17,150 vias |
| power (vectorless, default activity) | 3.8 mW at slow, 5.8 mW at fast: an estimate, not a workload |
| run time | 497 s wall, 795 s CPU (user and system of all the flow's processes); ORFS 355 s of which detailed routing 280 s; DRC decks 31 s (main) and 98 s (extra) side by side |

The same bench gave the same four figures to the digit on commit 0e2d446 (the same flow, comments
aside; 2026-12-25, ending 00:55) in 435 s wall and 689 s CPU, and on 7e66af8 (ending 01:03) in
463 s wall and 725 s CPU: the flow is deterministic, and its time follows the machine's load.

An earlier run, at 45 % utilisation on a 327 um die (commit d4222c5), gave 0.0776 ns setup,
0.0572 ns hold and no violation in 505 s wall and 782 s CPU, with the detailed router 302 s.

![routed controller](plots/controller_layout.png)

The routed controller as the flow's final report drew it (288 um die, pins on the left, top and
right edges).

## Kind block

signoff's kind block judges a digital design from RTL to GDS itself: a Verilator bench,
gate-level simulation, coverage and mutants, equivalence and crossings, its own extraction and
timing at max and min RC with the port budgets, the grid and the kit's decks with LVS. The
specification holds the controller to the four command-bench rows above (signoff/wakto.limits.toml,
kind models), so the flow bench is what binds it; a kind block configuration would need a limits
file of its own from the specification's owner (the controller's cells, clocks, port budgets and
crossings) and a bench in signoff's form (Verilator, BENCH PASS), which rtl/tb is not yet.

As a cross-check, signoff ran on the routed controller of the run above by hand, with a trial
kind-block configuration outside the repository (design.json with clk 8 ns and fb 6.88 ns, rst_n
asynchronous; port budgets of 2.4 ns and 0.1 ns, fanout 8), groups timing, routing, antenna, grid
and decks (`signoff run CONFIG --only ...`, 2026-12-25):

- timing, its own extraction at slow with max RC and fast with min RC: setup slack 0.0817 ns at
  slow (the flow 0.0865), hold slack 0.0545 ns at fast (the flow 0.0543); recovery of rst_n
  1.875 ns, port skew 47 ps against the mean arrival; derates, exceptions with reasons, crossings
  bounded, no unconstrained endpoint. Its one failure was the trial configuration's own: early's
  3.5 ns (now 2.0 ns) and 0.3 ns budget against the trial's 2.4 and 0.1 ns for every input.
- routing, antenna and grid: no open, short, rule violation or antenna net; VDD and VSS reach every
  cell.
- decks: 862 KLayout rules with no marker (density not checked), and LVS with Magic clean:
  5497 instances, 2537 nets and 46 ports compared, no open, short or port fault.
