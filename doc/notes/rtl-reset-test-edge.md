# Reset test: a reset that never fell

The first reset test declared `logic rst_n = 1'b0` and counted 79 unknown output bits. Icarus
gives a declaration's initial value without an event, so no asynchronous reset saw a falling edge,
and every flop stayed unknown until its first clocked assignment.

Fix: rst_n starts unknown and falls at 0.5 ns, as a power-on reset does; the count starts at 1 ns.
The test then prints reset_unknowns = 0. It still fails where it should: with the reset of the
lock detector's locked flop removed it printed reset_unknowns = 8.
