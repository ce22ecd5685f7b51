# Spur bench: its wall-clock limit in the CI run

## What failed
In the CI run of 3f24e75 every run of the spur bench (three corners and ten tt samples) gave no
value: sign-off stopped each one after the bench's 60 minutes of wall time. No spur deck had ended.

## Cause
The bench runs at nice 10 and all of sign-off's runs start at once (`-j 40`): its thirteen runs,
about 2.2 CPU-minutes each alone, waited behind the loop benches at nice 0 and the other niced
benches for most of the spec check, which took 92 minutes on a loaded machine. The limit was set
from the bench's time alone, not from where it runs in the spec check.

## Fix
The bench has the 120-minute wall limit of the tank, spe and model benches, which run the same
way. Run again on a fresh clone of 5eea798 (`signoff sim signoff/wakto.toml spur --samples 10`,
2026-12-25 03:29), every spur row was met with the same figures as before.

Since then no bench runs niced: the spur bench's runs take slots of the machine's pool, one a core,
after the loop, model, spe and flow benches' waiting runs (doc/notes/ci-time.md).
