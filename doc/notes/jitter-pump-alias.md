# Jitter: the pump's charge density a factor fref too large

The first jitter estimate at tt read jitter_ps = 1602, all of it from the pump (hand run of the
jitter decks on the typical parameters, 2026-12-25).

Cause: the density of the charge sequence that the detector's pulses add was written as
tau^2 fref sum_m S_i(f + m fref) sinc^2, the form of a sampled waveform's spectrum per unit time. The
loop's sources are sequences a reference cycle whose variance is the integral of their density over
the first Nyquist band, as sampled_white gives them, so the fold of the aliases carries no fref.

Fix: S_q = tau^2 sum_m S_i(|f + m fref|) sinc^2((f + m fref) tau). Its tests now check both ends:
a white current W gives the white sequence of variance W tau/2 a pulse, and a slow current reaches
each pulse whole (tau^2 S_i). The pump's share of the estimate at tt is then 8.6 %.
