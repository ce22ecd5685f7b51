# bias: pump reference and oscillator tail over temperature

The bias bench was run at the typical process and 1.2 V with the junction temperature changed by
hand (`signoff sim signoff/wakto.toml bias --corner tt --at temp=-40,27,125`, schematic,
2026-12-28, the cell whose tail sums the core and threshold shares, doc/notes/oscillator-tail-bias.md):

| temperature | iref_ua | ivco_ua | vcm_v |
|---|---|---|---|
| -40 C | 20.03 | 108.8 | 0.6014 |
| 27 C | 19.84 | 115.8 | 0.6016 |
| 125 C | 20.42 | 133.4 | 0.6025 |

The pump reference stays within -0 / +2.9 % of its 27 C value, inside the +-10 % that the loop-gain
budget allows. The oscillator's tail takes the same two shares with more of the core's and rises
x1.23 over the range, against x1.8 for the core share alone, which fed it before.

At the sign-off corners (same bench, 2026-12-28) the reference is 19.84 uA (tt), 18.84 uA (slow: ss,
1.14 V, 125 C) and 21.23 uA (fast: ff, 1.26 V, -40 C), against the specification's 18 to 22 uA, and
the tail 115.8, 118.3 and 120.5 uA. At the crossings (doc/crossings.md) the reference is 19.02 uA
(slow_cold), 21.59 uA (fast_hot_low), 24.29 uA (ss_passive_bcs) and 16.67 uA (ff_passive_wcs).
