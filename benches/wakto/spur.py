"""The reference-spur bench: the proportional path with the detector and bias at zero error, the tank's
swing on the varactor, and the hold node's ripple at the reference's harmonics and half-harmonics taken
to a spur.

A ripple V cos(2 pi f t) on vh moves the frequency by Kvp V; as narrow-band FM its two sidebands at
+-f each stand 20 log10(Kvp V / (2 f)) below the carrier. Two sampling capacitors taking turns a
reference cycle each make vh alternate when their charges differ: a tone at fref/2 that only an even
number of whole periods holds, and that is 6 dB more of a spur than the same ripple at fref. The
bench reads an even window, takes each tone (fref/2, fref, 3 fref/2 .. 8 fref) at its own offset and
prints the largest as ref_spur_dbc, with its frequency as spur_tone_mhz."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, cpu, edges
from .ngspice import SimulationError, corner, read_table, run_converging, work_folder

# Zero-error cycles before the window, even so that the window starts on the same half: the hold
# pole (0.3 to 0.5 a cycle) leaves under a thousandth of vh's start after eight, and what is left of
# the vcm node's settling is a drift that the reading takes out.
SETTLE_CYCLES = 8
# Even: two pairs of periods, the fewest that hold fref/2 whole and give the drift a slope.
WINDOW_CYCLES = 4
HARMONICS = 8
# Points a reference period when vh is resampled: 2 ps, under a sixtieth of the tank's 2f0 ripple.
RESAMPLE = 4096
# A hold node still drifting by more than this a cycle in the window is not at rest.
DRIFT_LIMIT = 1e-3


def spur_dbc(amplitude, multiple, kvp, fref=blocks.REFERENCE_HZ):
    """Sideband of a ripple of peak amplitude (V) at multiple x fref (0.5 for fref/2), through kvp
    (Hz/V), in dBc."""
    values = np.array([amplitude, multiple, kvp, fref], float)
    if not np.all(np.isfinite(values)) or amplitude < 0 or multiple <= 0 or kvp <= 0 or fref <= 0:
        raise edges.MeasurementError(f"no spur from a ripple of {amplitude!r} V at {multiple!r} x fref, "
                                     f"Kvp {kvp!r} Hz/V, fref {fref!r} Hz")
    if amplitude == 0:
        return -math.inf
    return float(20 * math.log10(kvp * amplitude / (2 * multiple * fref)))


def ripple(time, volts, start, cycles=WINDOW_CYCLES, period=blocks.PERIOD, harmonics=HARMONICS):
    """vh's tones at 0.5, 1, 1.5 .. harmonics times 1/period over cycles whole periods from start:
    (the multiples, their peak amplitudes, vh's drift a period).

    cycles must be even, or the fref/2 tone is not whole in the window. The drift is the slope of the
    means of pairs of periods, taken out before the transform so that a hold node still settling does
    not leak into the tones; single periods' means would take an alternating vh for drift."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise edges.MeasurementError("the hold node's record needs matching times and levels")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise edges.MeasurementError("the hold node's record holds a level that is not a number or a time that does not rise")
    if not float(cycles).is_integer() or not float(harmonics).is_integer() or harmonics < 1 or not period > 0:
        raise edges.MeasurementError(f"a window of {cycles} periods of {period!r} s and {harmonics} harmonics reads no ripple")
    cycles, harmonics = int(cycles), int(harmonics)
    if cycles % 2:
        raise edges.MeasurementError(f"a window of {cycles} periods, an odd count, does not hold the fref/2 tone whole")
    if cycles < 4:
        raise edges.MeasurementError(f"a window of {cycles} periods holds fewer than two pairs: no drift to fit")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise edges.MeasurementError(f"the record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not hold "
                                     f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = start + np.arange(cycles * RESAMPLE) * (period / RESAMPLE)
    levels = np.interp(grid, time, volts)
    # drift from pairs of periods
    pairs = levels.reshape(cycles // 2, 2 * RESAMPLE).mean(axis=1)
    drift = float(np.polyfit(np.arange(cycles // 2), pairs, 1)[0]) / 2
    levels = levels - drift * (grid - start) / period
    spectrum = np.fft.rfft(levels) / len(levels)
    # bin of m x fref/2: m cycles/2
    halves = np.arange(1, 2 * harmonics + 1)
    amplitudes = 2 * np.abs(spectrum[halves * (cycles // 2)])
    return halves / 2, amplitudes, drift


def worst(multiples, amplitudes, kvp, fref=blocks.REFERENCE_HZ):
    """(dBc, multiple of fref) of the largest spur over the tones at multiples x fref."""
    multiples, amplitudes = np.asarray(multiples, float), np.asarray(amplitudes, float)
    if amplitudes.ndim != 1 or len(amplitudes) == 0 or multiples.shape != amplitudes.shape:
        raise edges.MeasurementError("no tones to judge, or tones and amplitudes that do not pair up")
    spurs = [spur_dbc(amplitude, multiple, kvp, fref) for multiple, amplitude in zip(multiples, amplitudes)]
    index = int(np.argmax(spurs))
    return spurs[index], float(multiples[index])


def simulate(folder, temp, vdd):
    """vcm, the tank's swing and Kvp at the corner, then the zero-error deck; returns its table and those."""
    vcm = blocks.vcm_level(folder, temp)
    runs = ((0.0, ""), (blocks.VH_STEP, "_vhi"), (-blocks.VH_STEP, "_vlo"))
    with ThreadPoolExecutor(3) as pool:
        middle, high, low = pool.map(lambda job: blocks.oscillator_run(folder, temp, *blocks.CENTRE, vcm + job[0], job[1]), runs)
    try:
        kvp, _ = blocks.varactor_gains(low[0], middle[0], high[0])
    except ValueError as error:
        raise SimulationError(f"the oscillator at {temp:g} C: {error}") from None
    swing = middle[1]
    # one cycle past the window, so that the record holds the window's end whatever the rounding
    planted = [0.0] * (SETTLE_CYCLES + WINDOW_CYCLES + 1)
    run_converging(folder, "spur", lambda shunt: blocks.at_temperature(temp, blocks.propath_body(planted, swing, "spur.txt", shunt)),
                   blocks.PROPATH_SHUNTS, 30)
    return read_table(Path(folder) / "spur.txt"), vcm, swing, kvp


def spur(folder, temp, vdd):
    table, vcm, swing, kvp = simulate(folder, temp, vdd)
    # The window: the last WINDOW_CYCLES whole reference periods, from the source's edge of the first.
    start = blocks.FIRST_EDGE + (2 + SETTLE_CYCLES) * blocks.PERIOD
    multiples, amplitudes, drift = ripple(table["time"], table["v(vh)"], start)
    if abs(drift) > DRIFT_LIMIT:
        raise edges.MeasurementError(f"vh still drifts {drift * 1e3:+.3f} mV a cycle in the window: not at rest")
    rest = float(np.mean(np.interp(start + np.linspace(0, WINDOW_CYCLES * blocks.PERIOD, 4000, endpoint=False),
                                   table["time"], table["v(vh)"]))) - vcm
    dbc, multiple = worst(multiples, amplitudes, kvp)
    print(f"* zero error at the detector's inputs, tank swing {swing:.3f} V differential at {32 * blocks.REFERENCE_HZ / 1e9:g} GHz, "
          f"vh resting {rest * 1e3:+.3f} mV from vcm {vcm:.4f} V, drifting {drift * 1e6:+.2f} uV a cycle", flush=True)
    for m, amplitude in zip(multiples, amplitudes):
        print(f"* {m:g} x fref ({m * blocks.REFERENCE_HZ / 1e6:g} MHz): {amplitude * 1e6:.2f} uV peak, "
              f"{spur_dbc(amplitude, m, kvp):.1f} dBc", flush=True)
    reading = dict(zip(multiples, amplitudes))
    say("kvp_mhz_v", kvp / 1e6)
    say("ripple_half_uv", reading[0.5] * 1e6)
    say("ripple_fund_uv", reading[1.0] * 1e6)
    say("spur_tone_mhz", multiple * blocks.REFERENCE_HZ / 1e6)
    say("ref_spur_dbc", dbc)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv):
    if argv:
        print("usage: python3 -m wakto.spur (run through signoff, which sets the corner)", file=sys.stderr)
        return 2
    try:
        _, vdd, temp = corner()
        spur(work_folder(), temp, vdd)
        cpu.report("spur")
    except (SimulationError, edges.MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
