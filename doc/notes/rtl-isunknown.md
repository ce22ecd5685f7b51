# Integral path testbench: a false unknown from $isunknown

The reset and end-of-run checks of `rtl/tb/integral_path_tb.sv` first used
`$isunknown({fine_int, dith, acc_q})`. Under Icarus 13 the last such check reported an unknown at
about 134 us while every bit of the three outputs printed as 0 or 1, and a second call on the
same line a moment later returned 0. A small bench with the same widths did not reproduce it, so
the cause lies in the simulator and not in the design.

Fix: the bench tests `(^{fine_int, dith, acc_q}) !== 1'bx`, which is x whenever any bit is x or z.
A mutant whose output stays unknown after reset still fails the check.
