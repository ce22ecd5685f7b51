import math

import numpy as np
import pytest

from wakto import edges, spur

FREF = 125e6
PERIOD = 1 / FREF
KVP = 100e6


def record(amplitudes, drift=0.0, tank=0.02, cycles=6, seed=3):
    """vh on uneven time points: cosines at the reference's harmonics, a 4 GHz tank's 2f0 ripple and a
    drift in V a period."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(2e-12, 10e-12, size=int(cycles * PERIOD / 6e-12)))
    volts = 0.6 + drift * time / PERIOD + tank * np.sin(2 * math.pi * 8e9 * time)
    for k, amplitude in enumerate(amplitudes, 1):
        volts += amplitude * np.cos(2 * math.pi * k * FREF * time + 0.3 * k)
    return time, volts


def test_conversion_of_a_known_ripple():
    # 25 mV at fref through 100 MHz/V: 2.5 MHz of deviation, beta 0.02, sidebands at 0.01 = -40 dBc.
    assert spur.spur_dbc(25e-3, 1, KVP, FREF) == pytest.approx(-40.0, abs=1e-9)
    # the same ripple at the third harmonic has a third of the index
    assert spur.spur_dbc(25e-3, 3, KVP, FREF) == pytest.approx(-40.0 - 20 * math.log10(3), abs=1e-9)


def test_ripple_reads_each_harmonic_through_the_tank_ripple_and_a_drift():
    time, volts = record([25e-3, 0.0, 5e-3], drift=0.3e-3)
    amplitudes, drift = spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD, harmonics=4)
    assert amplitudes[0] == pytest.approx(25e-3, rel=0.01)
    assert amplitudes[2] == pytest.approx(5e-3, rel=0.02)
    assert amplitudes[1] < 0.1e-3 and amplitudes[3] < 0.1e-3
    assert drift == pytest.approx(0.3e-3, rel=0.02)
    dbc, harmonic = spur.worst(amplitudes, KVP, FREF)
    assert harmonic == 1
    assert dbc == pytest.approx(-40.0, abs=0.1)


def test_the_worst_harmonic_in_both_orders():
    low_first = spur.worst([1e-3, 0.0, 30e-3], KVP, FREF)
    high_first = spur.worst([30e-3, 0.0, 1e-3], KVP, FREF)
    assert low_first[1] == 3 and high_first[1] == 1
    assert low_first[0] == pytest.approx(spur.spur_dbc(30e-3, 3, KVP, FREF))
    assert high_first[0] == pytest.approx(spur.spur_dbc(30e-3, 1, KVP, FREF))


def test_a_halved_ripple_moves_the_spur_by_six_db():
    time, volts = record([12.5e-3])
    amplitudes, _ = spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD, harmonics=2)
    assert spur.worst(amplitudes, KVP, FREF)[0] == pytest.approx(-46.02, abs=0.1)


@pytest.mark.parametrize("time, volts", [
    ([], []),
    ([0.0, 1e-9, 2e-9], [0.6, float("nan"), 0.6]),
    ([0.0, 2e-9, 1e-9], [0.6, 0.6, 0.6]),
    ([0.0, 1e-9], [0.6]),
])
def test_a_missing_or_garbled_record_fails(time, volts):
    with pytest.raises(edges.MeasurementError):
        spur.ripple(time, volts, start=0.0, cycles=2, period=PERIOD)


def test_a_window_beyond_the_record_fails():
    time, volts = record([25e-3], cycles=3)
    with pytest.raises(edges.MeasurementError):
        spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD)


@pytest.mark.parametrize("arguments", [(-1e-3, 1, KVP), (1e-3, 0, KVP), (1e-3, 1, 0.0), (float("nan"), 1, KVP)])
def test_a_conversion_without_meaning_fails(arguments):
    with pytest.raises(edges.MeasurementError):
        spur.spur_dbc(*arguments, FREF)
