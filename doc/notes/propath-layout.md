# Proportional path layout: failures found while drawing it

The layout script (layout/propath.py), its configuration (signoff/propath.toml) and the planted
floating dummy were made for the cell with the rising-edge frame (doc/notes/propath-rising-edge.md),
which is not in this tree, so none of them is here either; this note keeps what drawing it taught.

The block is drawn by `layout/propath.py` (`make layout`, `make layout PNG=1` for the plot) and
judged by `signoff run signoff/propath.toml --only drc,lvs`. Each failure below was reported by
that check or by `signoff extract signoff/propath.toml propath`, and was mended in the script.

## Netlist: ideal wire capacitors
- Cause: the `* WIRE` section of cells/propath.spice holds 19 ideal capacitors (cw1..cw19, "wire
  estimate"). LVS refuses ideal elements, which can't be drawn.
- Fix: `make layout` writes build/lvs/propath.spice, the cell without the lines marked "wire
  estimate", and signoff/propath.toml takes it as the schematic. The cell keeps its estimates for
  the loop's schematic benches until the extracted block replaces it there.

## DRC: Metal1 and Metal2 areas on one-finger devices
- Cause: a one-finger device's gate bar was 0.30 x 0.26 um of Metal1 (M1.d asks 0.09 um2), its
  drain via sat on a 0.30 x 0.30 um Metal2 bar (M2.d asks 0.144 um2), and the 0.3 um amplifier
  tail's drain pad fell under 0.09 um2 too.
- Fix: the gate bar is at least 0.40 um long, a lone drain's Metal2 bar runs 0.5 um, and the drain
  pads are 0.30 um wide.

## DRC: PMOS implants 0.24 um apart
- Cause: the kit's pmos PCell draws pSD 0.18 um past its Activ; with 0.6 um between devices two
  neighbours' pSD stood 0.24 um apart (pSD.b asks 0.31).
- Fix: 0.7 um between devices in every row.

## DRC: a 0.5 um device's drain bar beside its gate riser
- Cause: on the 0.5 um NMOS (xmn0s, xmr1s) the drain's Metal2 bar, 0.5 um high at mid-device,
  came within 0.185 um of the gate's Metal2 riser below it (M2.b asks 0.21).
- Fix: a lone drain's bar is 0.3 um high and runs to the right, away from the gate riser.

## DRC: TopMetal1 on the small capacitors and between neighbours
- Cause: the kit's 2 um cmim has a 1.26 um TopMetal1 plate, and a tab drawn over part of it left a
  notch under 1.64 um (TM1.a); the tab of the mirror capacitor (xcbn) ended 1.33 um from the
  plate of the amplifier's (xcbp), and the source-node capacitor's tab 1.4 um from Ch (TM1.b).
- Fix: a tab crosses its whole plate, 1.64 um high; xcbp moved right by 0.6 um and the
  source-node capacitor's tab turned up.

## LVS: sn shorted to vbp
- Cause: the Metal4 drop of the source-node capacitor (sn, x = 30.49 um) ran 0.19 um from the
  bottom-plate drop of the amplifier's capacitor (vbp, x = 30.3 um); the two merged into one shape,
  which DRC can't see as a spacing error, and extraction found one net with both.
- Fix: the source-node capacitor's tab points up, and its drop runs at x = 34.0 um.

## LVS: the frame latch's second gate wired A for B
- Cause: `xfl2 fq f rb sg13g2_nand2_1` is Y A B, so f goes to A and rb to B; the tracks had them
  the other way round, which extraction reported as f and rb wired differently.
- Fix: f on A, rb on B.

## Phases bench on the extracted block: the slow corner's cycle no longer fits
- What failed: `signoff run -j 2 signoff/propath.toml` on the layout of 6ea3532 (2026-12-26
  05:29 to 05:41 UTC) passed drc, lvs and pex, and failed spec: nonoverlap_gap read -5.86 ns at
  slow (ss, 1.14 V, 125 C); tt and fast held (least gap 0.67 and 0.47 ns). At slow the frame was
  5.15 ns (4.56 on the schematic), td / td2 1.79 / 1.91 ns (1.26 / 1.56) and phip_lead_ns -0.78
  (0.79): phiP opened after the reference edge, the previous cycle's phiR ended at 40.75 ns and
  phiTL fell at 41.03 ns, inside the bench's windows, which read -7.28 ns for phiR and -5.86 ns
  for the phiTL gap. At tt the frame was 3.99 ns (3.56), td 1.28 ns (0.91), the least gap
  0.67 ns (0.47).
- Cause: the drawn wires. The schematic's wire estimates were 2 to 8 fF a node; the extraction
  gave 40 to 90 fF on each clock, 30 to 45 fF on the ring's and drivers' inputs (er, et, ep, lp,
  lt: 55 um Metal4 columns from the pass gates in N3/P3 to the drivers in S5, side by side on a
  0.51 um pitch), 20 to 30 fF on each driver's node b, 29 fF on f, 16 to 18 fF on refd and refd2,
  11 to 14 fF on tdrc and tdrc2, 4 to 5 fF on each gap delay's RC node (a 2 to 6 um MIM), and
  30 fF on cst and csb and 17 fF on vh. Every small gate of the chain from the frame's end to
  phiP's start drives more than it did in the schematic.
- Fix in the layout (223760b): each driver's pass gates sit in two rows right above its cells, so
  node b is 4 fF and the five inputs climb only from C8 to C10 (er 43 to 23 fF, et 39 to 26, ep
  34 to 22, lp 32 to 19, lt 32 to 13); the clock trunks moved to a 1 um pitch (phit 87 to 75 fF,
  phip 80 to 66). Checked by drc, lvs and pex; the phases bench was not run again on it.
- Not mended: the cycle at slow needs about 1.2 to 1.6 ns back, more than the wiring cuts above can give, and the
  fast corner's phiT (1.24 ns against its 1.2 ns floor) leaves no room to shorten the frame alone;
  the delays of cells/propath.spice have to be re-centred on the extracted block.

- The phases bench on the extracted block of 223760b (`signoff sim signoff/propath.toml phases
  --corner slow,tt,fast`, 2026-12-26 05:48 to 05:51): frame 3.99 / 5.15 / 3.08 ns (tt / slow /
  fast; schematic 3.56 / 4.56 / 2.77), refd 1.28 / 1.80 / 0.92 ns, phiT 1.49 / 1.71 / 1.28 ns,
  phiP's lead 1.44 / -0.68 / 3.07 ns, least gap 0.65 / (no window) / 0.46 ns. The wiring cuts moved
  little: slow still has no reset window. Listed in signoff/pending as propath:spec:nonoverlap_gap.

## Result
`signoff run signoff/propath.toml --only drc,lvs` on 223760b passes: no DRC error, and the layout
matches the schematic; pex passes too. The block is 63.0 x 134.1 um (8,444 um2). signoff/wakto.toml
still simulates the schematic; the extracted block goes into the loop's benches once its phases
hold at every corner.
