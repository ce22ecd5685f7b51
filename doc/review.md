# Review table

Each finding of the plan's design review (doc/design_review.rst), with the test or run that
covers it and its latest result. Figures are from the schematic unless marked otherwise; the
run that made each is named.

| id | covered by | latest result |
|---|---|---|
| R1 | divider bench (`divider.ratio_error`, both N, 4.0 and 4.3 GHz); loop `count_error` at both N | divider bench: ratio error 0 at N = 32 and 31, at 4.0 and 4.3 GHz, tt, slow and fast; loop: count error 0 at both N, tt and slow, and N = 32 at fast (sign-off run of 2026-12-21 on be0e735). At slow, 4.5 GHz gives N = 31 a count of 32 (doc/notes/divider-speed.md) |
| R2 | loop model: closed-loop bandwidth, peaking, k and f_z/f_bw at every corner and N | not built yet: the model comes with the controller. The proportional gain's parts are measured: Kvp, Kf (tank bench) and the transfer slope (transfer bench) |
| R3 | phases bench (`phit_ns`, every `gap_ns`) at every corner | phiT 2.13 / 1.49 / 2.61 ns, least gap 0.47 / 0.64 / 0.34 ns at tt / slow / fast (same run); td was cut to about 0.9 ns so that phiT holds at slow (doc/notes/propath-transfer-window.md) |
| R4 | tank bench (span, step ratios); model ramps | 255 + 1 fine units of 0.85 / 0.81 / 0.94 MHz, bands overlap by 0.88 of a band or more, fine step ratios 1.98 to 2.04 (same run); the ramp cases wait for the model |
| R5 | transfer bench (charge against phase error); settling run started 0.2 ns off | transfer slope 0.20 mV/ps, linear over +-300 ps at tt (benches/transfer.sp, doc/propath.md); the settling run started 0.2 ns off settles in about 30 cycles at tt, slow and fast |
| R6 | bbflop bench (`resolved`, `clkq_ns` at 1 ps); RTL testbench (falling-edge capture, 1.5-cycle latency) | resolved at +-1 ps, clock-to-q 0.50 / 0.72 / 0.35 ns at tt / slow / fast (same run); RTL testbench 24 passed, 0 failed |
| R7 | spe bench (balance point without mismatch at every corner, ten mismatch samples at tt) | balance -14.4 / -18.4 / -10.4 ps at tt / slow / fast with the settling run's earlier feedback driver (same run); the feedback edge of the behavioural divider was slower than the counter's (72 against 37 ps), and with the counter's edge rate a tt run outside sign-off balanced within +-4.4 ps. The bbflop threshold itself sits within 0.1 ps of the pfd's zero (doc/pfd.md) |
| R8 | loop bench run time at one corner | the loop bench took 1723 s at tt in that run with two simulations side by side while the rest of sign-off ran; a 42 ns piece of the settling run takes 21 s (doc/notes/loop-run-time.md) |
| S1 | logic bench, a ratio change in each direction | not built yet: the controller's states come next; the rule (back to BAND_SEARCH on a change of ndiv31, and on loss of lock unless manual) stands in the controller's pending row |
| S2 | divider bench (`fb_duty_pct`); bbflop acquisition deck; model started across the whole cycle | fb high for 48.4 to 50.0 % of its period at both N, every corner, 4.0 and 4.3 GHz (same run); bbflop reads the right sign for skews of +-2 to +-3.8 ns except within the latch window at -3.8 ns (doc/pfd.md); the model part waits for the model |
| S3 | logic bench, addr held at STATUS while lock is lost | not built yet: the rule (write 1 to clear, reads leave the flag) stands in the controller's pending row |
| S4 | vco level with nested fine groups and repeated coarse units, no m= on a project subcircuit; tank bench step ratios in the same level that the loop decks include | no m= on any project subcircuit (fine groups nested as fine_g1 .. fine_g128, 31 coarse_unit instances); fine step ratios 1.98 to 2.04 and coarse 2.01 to 2.14 in the vco level that the loop decks include (same run) |
