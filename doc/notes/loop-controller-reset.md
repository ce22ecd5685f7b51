# Settling run: controller never reset

The first settling run at tt started with the fine code at 0 instead of the preset 125.85. The
oscillator ran 160 MHz low, the feedback slipped a cycle every few reference periods, and the
pump drove vh to the rail.

Cause: the controller's reset input was tied high, so Icarus kept the accumulator at its
power-up value and the preset was never loaded.

Fix: every deck that runs the controller now holds rst_n low for the first nanosecond through a
kit buffer (`controller.reset_lines`). The next run at tt started at the preset code and moved
the first error of 200 ps towards zero.
