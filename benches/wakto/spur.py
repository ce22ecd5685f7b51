"""The reference-spur bench: the proportional path with the detector and bias at zero error, the tank's
swing on the varactor, and the hold node's ripple at the reference's harmonics taken to a spur.

A ripple V_k cos(2 pi k fref t) on vh moves the frequency by Kvp V_k; as narrow-band FM its two
sidebands at k fref each stand 20 log10(Kvp V_k / (2 k fref)) below the carrier. The bench prints the
worst harmonic as ref_spur_dbc."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, cpu, edges
from .ngspice import SimulationError, corner, read_table, run_converging, work_folder

# Zero-error cycles before the window: the hold pole (0.3 to 0.6 a cycle) leaves a millionth of vh's
# start after sixteen, and the vcm node's slower settling is a drift that the reading takes out.
SETTLE_CYCLES = 16
WINDOW_CYCLES = 4
HARMONICS = 8
# Points a reference period when vh is resampled: 2 ps, under a sixtieth of the tank's 2f0 ripple.
RESAMPLE = 4096
# A hold node still drifting by more than this a cycle in the window is not at rest.
DRIFT_LIMIT = 1e-3


def spur_dbc(amplitude, harmonic, kvp, fref=blocks.REFERENCE_HZ):
    """Sideband of a ripple of peak amplitude (V) at harmonic k of fref, through kvp (Hz/V), in dBc."""
    values = np.array([amplitude, harmonic, kvp, fref], float)
    if not np.all(np.isfinite(values)) or amplitude < 0 or harmonic < 1 or kvp <= 0 or fref <= 0:
        raise edges.MeasurementError(f"no spur from a ripple of {amplitude!r} V at harmonic {harmonic!r}, "
                                     f"Kvp {kvp!r} Hz/V, fref {fref!r} Hz")
    if amplitude == 0:
        return -math.inf
    return float(20 * math.log10(kvp * amplitude / (2 * harmonic * fref)))


def ripple(time, volts, start, cycles=WINDOW_CYCLES, period=blocks.PERIOD, harmonics=HARMONICS):
    """Peak amplitudes of vh's harmonics 1..harmonics of 1/period over cycles whole periods from start,
    and vh's drift a period there.

    The drift is the slope of the periods' means (a periodic ripple has equal means), taken out before
    the transform, so that a hold node still settling does not leak into the harmonics."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise edges.MeasurementError("the hold node's record needs matching times and levels")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise edges.MeasurementError("the hold node's record holds a level that is not a number or a time that does not rise")
    if cycles < 2 or harmonics < 1 or period <= 0:
        raise edges.MeasurementError(f"a window of {cycles} periods and {harmonics} harmonics reads no ripple")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise edges.MeasurementError(f"the record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not hold "
                                     f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = start + np.arange(cycles * RESAMPLE) * (period / RESAMPLE)
    levels = np.interp(grid, time, volts)
    means = levels.reshape(cycles, RESAMPLE).mean(axis=1)
    drift = float(np.polyfit(np.arange(cycles), means, 1)[0])
    levels = levels - drift * (grid - start) / period
    spectrum = np.fft.rfft(levels) / len(levels)
    amplitudes = 2 * np.abs(spectrum[cycles * np.arange(1, harmonics + 1)])
    return amplitudes, drift


def worst(amplitudes, kvp, fref=blocks.REFERENCE_HZ):
    """(dBc, harmonic) of the largest spur over the harmonics 1.. of amplitudes."""
    amplitudes = np.asarray(amplitudes, float)
    if amplitudes.ndim != 1 or len(amplitudes) == 0:
        raise edges.MeasurementError("no harmonics to judge")
    spurs = [spur_dbc(amplitude, harmonic, kvp, fref) for harmonic, amplitude in enumerate(amplitudes, 1)]
    index = int(np.argmax(spurs))
    return spurs[index], index + 1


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
    planted = [0.0] * (SETTLE_CYCLES + WINDOW_CYCLES)
    run_converging(folder, "spur", lambda shunt: blocks.at_temperature(temp, blocks.propath_body(planted, swing, "spur.txt", shunt)),
                   blocks.PROPATH_SHUNTS, 30)
    return read_table(Path(folder) / "spur.txt"), vcm, swing, kvp


def spur(folder, temp, vdd):
    table, vcm, swing, kvp = simulate(folder, temp, vdd)
    # The window: the last WINDOW_CYCLES whole reference periods, from the source's edge of the first.
    start = blocks.FIRST_EDGE + (2 + SETTLE_CYCLES) * blocks.PERIOD
    amplitudes, drift = ripple(table["time"], table["v(vh)"], start)
    if abs(drift) > DRIFT_LIMIT:
        raise edges.MeasurementError(f"vh still drifts {drift * 1e3:+.3f} mV a cycle in the window: not at rest")
    rest = float(np.mean(np.interp(start + np.linspace(0, WINDOW_CYCLES * blocks.PERIOD, 4000, endpoint=False),
                                   table["time"], table["v(vh)"]))) - vcm
    dbc, harmonic = worst(amplitudes, kvp)
    print(f"* zero error at the detector's inputs, tank swing {swing:.3f} V differential at {32 * blocks.REFERENCE_HZ / 1e9:g} GHz, "
          f"vh resting {rest * 1e3:+.3f} mV from vcm {vcm:.4f} V, drifting {drift * 1e6:+.2f} uV a cycle", flush=True)
    for k, amplitude in enumerate(amplitudes, 1):
        print(f"* harmonic {k}: {amplitude * 1e6:.2f} uV peak, {spur_dbc(amplitude, k, kvp):.1f} dBc", flush=True)
    say("kvp_mhz_v", kvp / 1e6)
    say("ripple_fund_uv", amplitudes[0] * 1e6)
    say("spur_harmonic", harmonic)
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
