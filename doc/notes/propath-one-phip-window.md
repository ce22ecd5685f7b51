# Phases bench: the one-phiP check looked at too short a window

This note is of the cell with two sampling halves (commits c9c7161 and 6dc93e7, and the lighter
version of 07861b0), which is not in the cells; doc/notes/propath-halves.md and
doc/notes/propath-halves-clock.md say why.

## What failed
The phases bench's one_phip figure first sampled both pump phases at 0.4 ns before each reference
edge, at the edge and at 0.6 ns after it. Two slips planted on copies of the cell both passed it at
tt (`signoff sim signoff/wakto.toml phases --corner tt --at duty=0.5` on each copy, 2026-12-26
12:55 to 13:00):
- half a's pump phase gated by the frame's level (f low) in place of its window, so that it closes
  as the frame rises at the edge;
- the toggle clocked by the frame's rise in place of its fall, so that the selection moves at the
  reference edge.

## Cause
Both slips close the old pump phase late enough after the edge to pass a 0.6 ns look. The frame
rises 0.33 ns after the reference at tt (the kit flip-flop's clock-to-q), and the gates and driver
add about 0.6 ns more, so the pump phase closed about 1.0 ns after the edge. The detector's pulse
lands well before that, but the window it must land in runs until refd, where the bottom plate
opens, 1.1 ns after the edge at tt and 1.6 ns at slow.

## Fix
The last sample is taken 50 ps before refd rises in the same cycle, so the check covers the whole
pulse window. The toggle slip then gives one_phip = 0 at tt and fast (and phiP's lead -1.5 to
-1.1 ns), and is the planted case tests/faults/toggle_on_reference_edge.patch. The level slip
reverses the bottom plate's order at the end of the pump phase (the pump phase closes 1.0 ns before
the bottom plate opens), which the phase_gaps row caught at -1.01 ns; it is not kept as a planted
case, since the gap row's own planted case already covers that row.

On the cell with lighter phase gates (07861b0) the figure read a fourth time, just before refd2, since a
toggle of static latches that flipped at the reference edge moved the selection only after refd
and escaped the three reads (doc/notes/propath-halves-clock.md).
