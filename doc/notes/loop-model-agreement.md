# Loop bench: model and transistors disagree after the step

The loop bench at tt (`signoff sim signoff/wakto.toml loop --corner tt`, schematic, 2026-12-22,
bench code of commit 09a8fcb, cells of the working tree) runs the model on the settling run's start and
on the ten-cycle start. The model's response to the 0.2 ns step undershot to -48 ps about 50
cycles after the step, where the settling run stayed within +-5 ps, so model_error_pct read 24.9 %
(N = 32) and 25.2 % (N = 31) against the 20 % limit. Its ten-cycle correction read 72.7 ps and
-24.4 ps against the transistors' 46.3 ps and -58.4 ps (57 % and 58 %).

Cause: the proportional path's zero-error step. The block decks gave pp_offset = 8.9 mV at 27 C
(steps 0.173 and 0.184 mV/ps, pole 0.50, clip 1.2 ns). In the model that push, about 1 MHz a
cycle, adds to every correction of a late feedback edge and takes from every early one, which is
the sign of the two ten-cycle errors, and the integral path must work it off during acquisition,
which makes the undershoot. The transistor loop shows no such push: its settling run balances at
+1.3 and +1.1 ps and its ten-cycle corrections lean the other way.

Check: the model rerun on the same parameters with only pp_offset changed gave

| pp_offset | model_error_pct N = 32 / 31 | ten-cycle correction N = 32 / 31 (transistors 46.3 / -58.4 ps) |
|---|---|---|
| 8.9 mV (block decks) | 24.9 / 25.2 % | 72.7 / -24.4 ps |
| 0 | 8.6 / 7.8 % | 48.8 / -48.4 ps |
| -3 mV | 14.5 / 14.3 % | 40.6 / -56.5 ps |

Fix: open. The zero-error step that the block decks measure must be the one the whole detector and
pump give in the loop (the transfer bench read 2.4 mV at tt after the pump's charge match). The
loop bench takes whatever the block measurement returns and is not adjusted here.
