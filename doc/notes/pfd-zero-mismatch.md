# PFD: zero point scatters with mismatch

With the kit's mismatch models (mos_tt_mismatch, ten seeds in a hand run of benches/bbflop.sp; `signoff sim signoff/wakto.toml bbflop --samples 10` draws the same kind of samples) the
pfd's zero, referred to the skew at its ports, scatters with a standard deviation of 4.5 ps
(3 sigma 13.5 ps), three times the bbflop threshold's 1.7 ps. The first sizes gave a zero of
+4.8 ps on seed 11. Doubling the widths of the input inverters, the slave path and the output
drivers only moved it to +4.0 ps: the kit draws one length offset of 2 nm (1 sigma) for each
device whatever its width, and on minimum-length devices that term outweighs the threshold
term that width reduces.

Runs of the pfd bench at zero skew with mismatch switched on in one group of devices at a time
(the others with mm_ok=0, ten seeds) put about 3.8 ps (1 sigma) in the flop core (master, slave
transfer gate, nor, and their 0.5 um keepers and pull-up), 2.4 ps in the output drivers, 1.3 ps
in the input inverters and almost nothing in the reset path.

Not fixed in this cut. The loop settles at the bbflop's threshold, so the static phase error
follows the threshold (3 sigma 5.1 ps) and the pfd's zero does not enter it. The difference
between the two only gives a steady pump charge each cycle, about 0.4 mV of vh per ps, which
the integral path absorbs (13.5 ps is 5 mV, 0.5 MHz at 100 MHz/V). The next step is to take
the keepers and the master pull-up out of the rising path's fight (clocked keepers) and to cut a
stage from the output drivers.
