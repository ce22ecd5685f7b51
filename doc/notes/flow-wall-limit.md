# Flow bench: its wall-clock limit in the spec check

## What failed
The CI run of 517148d failed in the spec check (4123 s in all). A fresh-clone `.ci/run` of the
same commit on this machine (2026-12-25, started 04:59) showed the flow bench stopped by sign-off
at its 40-minute wall limit: at 05:39 the flow had reached clock-tree synthesis (4_1_cts), and its
log shows each step using 2 % of one core (placement: 9.7 CPU-s in 5 minutes 49 of wall time).

## Cause
flow/run.sh runs the ORFS steps at nice 10, and sign-off starts every run at once (`-j 40`): the
loop benches' eighteen ngspice runs at nice 0 take the eight cores, and the flow's steps wait
behind them and behind the other niced benches. The 40-minute limit was set from the flow's time
alone (about 7 minutes on two cores), not from where it runs in the spec check. It was not seen in
the CI run of 3f24e75, where the flow failed earlier on the calling make's flags.

## Fix
The flow bench has the 120-minute wall limit of the tank, spe, spur and model benches, which run
the same way (signoff/wakto.toml). The flow's steps stay at nice 10, so the loop benches, which
hold the longest chains, keep the cores first.

Since then no bench runs niced: the flow holds two slots of the machine's pool, which every
command bench's simulations share one a core, with the loop benches' runs first
(doc/notes/ci-time.md).
