# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the loop's random
jitter is an estimate. We build it from simulated sensitivities and device noise, and from a few stated
inputs, and fold every source through the loop's transfer with the model's parameters at the corner.
The model bench prints it as `jitter_ps` (rms, 10 kHz to 40 MHz) for N = 32 and N = 31 at the typical
corner, where the specification sets the row. Every figure on this page is an estimate.

The code is `benches/wakto/jitter.py` (decks and readers), `model/noise.py` (the loop and the sources,
as equations) and `jitter_decks`/`jitter_report` in `benches/wakto/modelbench.py`. The decks run in a
thread beside the model's Icarus runs once the block measurements are done.

## Oscillator

**Impulse sensitivity.** One transient of the tank deck (the vco level with its loads, as
`wakto.tank` builds it) at band 16, fine 128, vh at the corner's vcm, with 32 charge kicks from tankn
into tankp. Each kick is a 4 ps trapezoid of 2 % of the tank's charge swing, six cycles after the
previous one and 1/32 of a period later in the cycle, so the kicks step across the cycle. The run
takes 200 steps a cycle at most (1.25 ps).

The reader fits every settled zero crossing of the differential voltage at once: a slow background
(Legendre terms in the crossing count), an offset of the rising crossings against the falling ones and
a step at each kick, with the three cycles after each kick left out while the swing recovers. A step
dt earlier is a phase advance 2 pi dt/T, and the kick's phase is counted from the rising crossing
before it. The sensitivity s(x) = dphi/dq is fitted with six harmonics, and Gamma = s q_max with
q_max = V_peak/(w0^2 L), the differential swing on the 2 nH coil's capacitance. Why the reader needs
the background and the offset is in doc/notes/jitter-kick-background.md.

Linearity, from hand runs of eight kicks at tt (2026-12-24): Gamma read at 1 % and at 2 % of q_max
agrees within 0.019 at every phase (peak about 0.97), and kicks of 1e-6 of q_max read steps of
0.3e-4 to 3.1e-4 rad, at most 1.6 % of a 2 % kick's step at Gamma's peak.

**Device noise.** `.noise` (with `.options sparse`, since KLU breaks it) on the same circuit with the
tank's nodes held by sources at 16 points of the last cycle before the first kick. The sensed output
is half the difference of the currents into the two sources, the current that a kick between the nodes
stands for. At each point the white density is read near the carrier (f0, 1.001 f0), where the coil's
series loss appears as its parallel equivalent, and the flicker coefficient from 1 kHz and 1 MHz. Each
device's density is kept apart.

**Phase noise.** For white noise, with the noise-modulating function in the density at each point,

    S_phi(f) = sum over devices of mean_x[s(x)^2 S_i(x)] / (2 pi f)^2
    L(f) = Gamma_eff_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi f)^2),

where i_n^2/df is the largest total density over the cycle and Gamma_eff = Gamma sqrt(S_i(x)/(i_n^2/df)).
Flicker adds (mean_x[s(x) sqrt(F(x))])^2/f for each device, taking each device's transfer with one sign
over the cycle. That is the c0 term of the effective ISF, and it is the rough part of the estimate.
The tail device's transfer changes sign with the pair's balance, which this misses.

## Pump and sampling network

**Pump.** `.noise` on the bias block and propath with both pump sources on, as through the detector's
reset pulse, and ref high, so that the dump switch carries pout into a source held at vcm. The
density of the pump's devices (sources, switches, enables, mirror, replica, its amplifier and the bias
block) is read from 1 kHz to 1 GHz. The same deck's operating point with dn off gives the up current.
Each pulse of width tau adds a charge whose density as a reference-rate sequence is

    S_q(f) = tau^2 sum_m S_i(|f + m fref|) sinc^2((f + m fref) tau),

so slow noise reaches each pulse whole and white noise W gives W tau/2 a pulse. Divided by Icp^2 it is
an error-equivalent time added to e in the proportional path. The reading at vcm also takes the
current that the replica amplifier's vcm input couples at 10 to 100 MHz, so the pump's share is
somewhat pessimistic.

**kT/C.** vh takes (Cs/(Cs + Ch))^2 kT/Cs from the reset of Cs and kT Cs/(Ch (Cs + Ch)) from the
transfer each cycle, divided by the measured vh step a second of error.

## Inputs that no deck gives

| input | value | source |
|---|---|---|
| reference phase noise | -156.2 dBc/Hz flat at 125 MHz | assumed: 125 fs rms typical from 12 kHz to 20 MHz ("Ultra Series Crystal Oscillator Si541 Data Sheet", Silicon Labs, key features), spread evenly over that band |
| bang-bang flop decision noise | 0.3 ps rms a decision | assumed: not simulated; the flop resolves 1 ps of skew in its bench |
| Cs, Ch | 0.40 pF, 0.20 pF | the proportional path's capacitors as the transfer sees them (cells/propath.spice) |
| pump pulse width | 266 ps | the detector's reset at tt (doc/pfd.md) |
| bang-bang sign's own error | 1 - 2/pi a decision, in signs | Gaussian error at sigma_e |
| modulator quantisation | 1/12 a cycle, in fine steps, first-order shaped | first-order sigma-delta of one dither unit |

The specification gives no reference phase noise, so the reference's share holds only for a source
like the one assumed. A reference that just met a transceiver mask would weigh far more.

## Loop

The loop is taken a reference cycle at a time, as the model runs it, in edge time x:

    x[n+1] - x[n] = -(Tref^2/N) (f[n] - N fref) + v[n]
    vh[n] - vcm = pole (vh[n-1] - vcm) + step (e[n] + n_p[n])         e = x - x_ref
    acc[n] = acc[n-1] + KI (Kbb (e[n-1] + n_ap[n-1]) + q_bb[n-1])
    f = f0 + Kf (fine + dith) + Kvp (vh - vcm)

with 5/8 of each new vh level acting over its cycle (phiT falls 3/8 of a cycle after the edge). With
Lp = k (5/8 + 3/8 z^-1)/(1 - pole z^-1), Li = KI Kbb (Kf/8192) (Tref^2/N) z^-1/(1 - z^-1) and
D = z - 1 + Lp + Li, the transfers to the output are H = (Lp + Li)/D for the reference, 1 - H = (z - 1)/D
for the oscillator, Lp/D for the pump and kT/C, Li/D for the flop's noise, Li/(Kbb D) for the sign's own
error and Kf (Tref^2/N)(1 - z^-1)/D for the modulator. They are evaluated at z = exp(j 2 pi f/fref);
the shaping of held frequency steps between edges (a sinc^2, 3 dB at 40 MHz) is left out. k, the pole,
Kvp, the step and Kf are the model's parameters at the corner, KI = 3, and Kbb = sqrt(2/pi)/sigma_e with
sigma_e the rms error of the model's 1 ps transfer sweep, as the loop figures take it.

## Results at tt

`signoff sim signoff/wakto.toml model --corner tt` on commit 5b6f14d (2026-12-25, started 00:09, schematic
leaf cells, model): rows jitter and jitter_stretch met.

| figure (estimate) | N = 32 | N = 31 |
|---|---|---|
| jitter_ps, 10 kHz to 40 MHz | 0.489 | 0.467 |
| sigma_e for Kbb (ps) | 0.775 | 0.757 |
| share: sigma-delta | 77.6 % | 74.8 % |
| share: sampling kT/C | 8.8 % | 10.0 % |
| share: pump | 8.6 % | 9.7 % |
| share: oscillator | 3.3 % | 3.8 % |
| share: reference (assumed) | 0.9 % | 1.1 % |
| share: bang-bang sign | 0.6 % | 0.6 % |
| share: flop decision (assumed) | 0.2 % | 0.2 % |

As rms jitter at N = 32 these are 0.43 ps from the modulator (the plan's budget holds 0.45), 0.20 ps
from kT/C and the pump together (0.25), 0.09 ps from the oscillator (0.25) and 0.05 ps from the
assumed reference (0.2).

The oscillator at tt, 3.916 GHz (estimate): Gamma rms 0.726, mean +0.008, Gamma_eff rms 0.614 at
i_n^2/df = 2.74e-22 A^2/Hz, q_max 0.847 pC, free-running L(1 MHz) = -116.5 dBc/Hz, 1/f^3 corner near
220 kHz. Of its white density, the core pair gives 65 %, the coil and substrate loss 18 %, the tail
13 % (only where the pair is unbalanced), the varactor and its bias 1.4 %, the banks 1.3 % and the
loads 1.1 %. The pump's up source gives 151.7 uA, with 9.7e-22 A^2/Hz at 1 MHz and 3.8e-22 at 100 MHz.

`doc/plots/phase_noise_tt.png` shows each source at the 4 GHz output and the free-running oscillator
(estimate, from this run, written by benches/wakto/plots.py and copied by `make plots`).

The modulator's first-order quantisation noise sets the estimate, as the plan's budget expected. A
settled fraction close to an integer gives idle tones rather than the white error assumed here
(doc/model.md), which this estimate does not take in.

The decks cost about 2.5 to 2.8 CPU-minutes at tt: the kick transient about 2.4, the 32 `.noise`
analyses about 0.25 and the pump's deck a few seconds (hand runs of the decks alone in a process of
their own, 2026-12-25). The model bench at tt used 25.8 CPU-minutes in the run above, against 23 to 26
before (doc/notes/ci-time.md). The decks run at tt alone; when the pump-mirror fault reruns the model
bench at tt, they run there too.

## Not in the estimate

- The divider, the detector and the reference and feedback buffers (0.2 ps in the plan's budget):
  their noise is not simulated.
- Frequency noise from the varactor's gate-bias resistors and the code drivers at low offsets, which
  reaches the tank as a capacitance change rather than as a current; a hand estimate from the 20 kohm
  bias resistors and Kvp gives about 0.04 ps.
- The slow and fast corners: the specification sets the row at typical only, and the decks are not run
  there.
