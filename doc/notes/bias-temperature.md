# bias: pump reference over temperature

The bias bench was run at the typical process and 1.2 V with the junction temperature changed by
hand (`signoff sim signoff/wakto.toml bias --corner tt --at temp=-40,125`):

| temperature | iref_ua | ivco_ua | vcm_v |
|---|---|---|---|
| -40 C | 20.58 | 75.9 | 0.6014 |
| 27 C | 19.77 | 97.1 | 0.6016 |
| 125 C | 20.48 | 138.5 | 0.6025 |

The pump reference stays within -0 / +4.1 % of its 27 C value, inside the +-10 % that the loop-gain
budget allows. The oscillator tail current is the constant-gm share alone and rises x1.8 over the
range, which the oscillator's amplitude needs at the hot end.

At the sign-off corners the reference is 19.77 uA (tt), 18.67 uA (slow: ss, 1.14 V, 125 C) and 20.71 uA
(fast: ff, 1.26 V, -40 C), against the specification's 18 to 22 uA. At the crossings it is 18.67 uA
(slow at -40 C) and 21.48 uA (fast at 125 C and 1.14 V).
