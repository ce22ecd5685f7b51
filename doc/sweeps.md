# Sweeps outside CI

Runs too long for CI are make targets, and their results, failures too, are recorded here. Their
rows live in benches/sweeps.toml, which includes the sign-off configuration and adds them.

## Static phase error with mismatch at slow

`make sweeps` runs the spe bench at the slow corner with its nominal run and ten mismatch samples
(`signoff sim benches/sweeps.toml spe --corner slow --samples 10`, about 80 CPU-minutes). The
row static_phase_error_slow_mismatch holds each sample within +-20 ps. It ran inside sign-off
until the CI run of 67f1f53, which gave these figures (schematic):

| run | nominal | ten samples | verdict |
|---|---|---|---|
| CI run of 67f1f53 (2026-12-24 07:16), inside sign-off | see README | -0.88 to +6.36 ps (sample 6 the largest) | met |

The specification's own mismatch row, static_phase_error_mismatch, keeps its ten samples at the
typical corner inside sign-off.

## The divider over temperature and supply

`make divider-sweep` runs the divider bench at 0.4 V peak a node over the oscillator's range at
-40, 0, 40, 80 and 125 C: the slow process at 1.14 V in 50 MHz steps from 3.6 to 4.5 GHz, and at
3.6, 3.875, 4.0, 4.25 and 4.5 GHz the slow process at 1.26 V, the fast process at 1.14 and 1.26 V
and tt at 1.2 V (195 decks, about 5 CPU-hours). Its results are in doc/divider.md (Temperature and
supply).
