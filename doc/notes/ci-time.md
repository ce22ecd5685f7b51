# CI time: the loop bench under a loaded machine

`.ci/run` on a fresh clone of ddfacf5 (2026-12-22, started 05:49) ran sign-off with its default
eight runs at once. The rows' order put the tank, spe and model benches first, so the three loop
benches started about 30 minutes in. Each holds about 2.3 CPU-hours (two 250-cycle settling runs,
and for each ratio a start run, an aim run and the closed and open ten-cycle runs on transistors),
and it ran three simulations at once, so the ten-cycle runs of one ratio waited for the other's.
At slow the settling run passed its own 40-minute time-out, and the loop benches at tt and fast
ran into sign-off's 90-minute time-out.

Cause: time-outs sized for a bench that runs alone, and a schedule that starts the longest bench
last.

Fix, committed after that run and not yet checked by a whole run: sign-off starts twelve runs at
once (Makefile), so the loop benches start beside the others; the loop bench runs six
simulations at once, both ten-cycle chains and both settling runs together; the time-outs of the
settling, aim and ten-cycle decks are 150 minutes, other decks 60, model runs 30, and sign-off's
bench time-outs are 120 (tank), 90 (spe, model) and 150 minutes (loop). The spe bench reads its
balance over the last 40 of 110 cycles instead of 100 of 150, and the pump-mirror fault, which
reruns the model bench at every corner, is run by hand. The whole CI still needs about 12 CPU-hours,
so it stays over the 80-minute aim until the loop bench is cheaper (a shorter open run or a
settling run that ends once the lock flag is set).
