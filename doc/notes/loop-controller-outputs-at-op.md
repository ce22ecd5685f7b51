# Ten-cycle run: bias off at the operating point with the controller's vco_en

With the whole controller in d_cosim driving vco_en, coarse and ndiv31 of the ten-cycle deck, the
open-loop aim run at tt failed its operating point with the 1 Gohm node shunt, and with 3 Gohm it
converged with vcm and vh at 27 mV. The feedback period then ran 60 ps long and vh crept from
0.03 V to 0.35 V over 32 ns as the bias block started inside the run.

Cause: d_cosim's outputs are low at the operating point, before the first event, whatever the
controller's reset values are (an operating point of the same deck read vco_en, every coarse bit
and f0 at 0 V). vco_en low holds the bias block and the oscillator off, so the run starts cold.

Fix: in a manual warm run coarse, ndiv31 and vco_en hold their register values, so kit tie cells
give them from the operating point on, as in the deck before the controller. The controller drives
the fine bank, dith and pp_en, whose low level at the operating point is the reset state anyway.
The next aim run at tt started with the bias on, and its feedback period stayed within 0.8 ps of 8 ns.
