# CI: the loop benches waited behind sign-off's own job limit

## What failed
A fresh-clone `.ci/run` of c9c7161 (2026-12-26 14:03) had, nine minutes into the spec check, the
tank, spe, model and spur benches running with all their mismatch samples, and no loop bench
started. The loop benches hold the longest chains of the run, so the whole run would have ended
about as much later as they started late. The run was stopped.

## Cause
`make signoff` ran `signoff run -j 40`, and sign-off starts no more runs than that at once. With the
locked row ref_spur_mismatch_slow, the spur bench has 23 runs (three corners and ten samples at tt
and at slow) in place of 13, so the command benches hold 47 runs. Sign-off had started the tank, spe,
model and spur runs and some decks up to its limit, and the three loop benches waited for some of
those to end. The machine's slot pool ranks the loop chains first only among
runs that have started.

## Fix
`signoff run -j 96`, which holds every command run and deck at once (47 and 39), so every bench
starts at the outset and the slot pool decides which simulation runs first.
