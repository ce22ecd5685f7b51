# PFD: reset pulse too wide

The first reset path put three long-channel (L = 0.5 um) inverters behind the AND, meant to hold
the reset above 150 ps at the fast corner. At tt every up and dn pulse at zero skew came out
730 ps wide, so both pump currents flowed for most of a nanosecond each cycle, with the pump noise
and the up/down mismatch charge that this brings. The long devices are about four times slower
than estimated because their own gate capacitance loads the previous stage too.

Fix: the delay is one minimum-length inverter between the NAND and the two stages that drive the
flops. With the final device sizes the minimum pulse is 192 ps at the fast corner, still above
150 ps, and 266 ps at tt and 373 ps slow (benches/pfd.sp, `reset_ps`).
