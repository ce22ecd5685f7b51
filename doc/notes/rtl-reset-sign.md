# Integral path: reset values summed as signs

The first cut summed the capture registers from the first rising edge after reset. Both reset to
0, which reads as "late", so the first two edges added KI to the accumulator before any decision
of the bang-bang flop had arrived. In acquisition with KI = 63 that is 2 x 64 x 63 LSB, about one
fine code (1 MHz) of bias at every reset, and it depends on nothing in the loop.

Fix: a valid bit follows the sign through the falling-edge and rising-edge registers, and the
accumulator holds until it is set. The testbench checks that the accumulator keeps its reset value
until the first captured sign, and the d_cosim test's reference holds the first two edges.
