# Divider: speed at the slow corner

The prescaler must divide the tank at up to 4.3 GHz at the slow corner (ss, 1.14 V, 125 C, res
and cap wcs). The divider bench was run there once, outside sign-off, with the source frequency and swing
changed by parameter:

    signoff sim signoff/wakto.toml divider -j 1 --corner slow --at fin=4.3e9 --at amp=0.25 --at vcm=0.45
    signoff sim signoff/wakto.toml divider -j 1 --corner slow --at fin=4.3e9 --at amp=0.6 --at vcm=0.75
    signoff sim signoff/wakto.toml divider -j 1 --corner slow --at fin=4.5e9

| input | N = 32 | N = 31 |
|---|---|---|
| 4.3 GHz, 0.25 V peak on 0.45 V | ratio_error 0, duty 50.02 %, fb delay 0.691 ns | ratio_error 0, duty 48.40 % |
| 4.3 GHz, 0.6 V peak on 0.75 V | ratio_error 0, duty 49.97 %, fb delay 0.665 ns | ratio_error 0, duty 48.36 % |
| 4.5 GHz, 0.35 V peak on 0.6 V | ratio_error 0 | ratio_error 1 (counts 32) |

The divider holds its count at 4.3 GHz over the whole swing and common-mode range, and fails at
4.5 GHz, so the margin at the slow corner is under 5 %. At 4.5 GHz the divide-by-31 setting
counts 32: mc leaves the counter too late and the prescaler swallows a second cycle. The path is
prescaler clock to o1 falling, two output inverters, the counter's clock inverter, the mc flop
and the prescaler's mc inverter, and it must settle within two input cycles of the edge that
raised Q1 (about 0.4 ns of the 0.465 ns available at 4.3 GHz, read from the slow-corner waveforms). The prescaler's own divide-by-3 loop alone
reaches 4.6 GHz with a clean clock.

Earlier cuts of the prescaler failed below 4.3 GHz; see divider-prescaler-loop.md.
