import math

import numpy as np
import pytest

from wakto import edges, spur

FREF = 125e6
PERIOD = 1 / FREF
KVP = 100e6


def record(amplitudes, drift=0.0, tank=0.02, cycles=6, seed=3, half=0.0, square=0.0):
    """vh on uneven time points: cosines at the reference's harmonics, a cosine of peak half at fref/2,
    a square of +-square flipping every period, a 4 GHz tank's 2f0 ripple and a drift in V a period."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(2e-12, 10e-12, size=int(cycles * PERIOD / 6e-12)))
    volts = 0.6 + drift * time / PERIOD + tank * np.sin(2 * math.pi * 8e9 * time)
    for k, amplitude in enumerate(amplitudes, 1):
        volts += amplitude * np.cos(2 * math.pi * k * FREF * time + 0.3 * k)
    volts += half * np.cos(2 * math.pi * FREF / 2 * time + 0.7)
    volts += square * np.where(np.floor(time / PERIOD) % 2, -1.0, 1.0)
    return time, volts


def read(time, volts, cycles=4, harmonics=4):
    """{multiple of fref: peak amplitude}, drift a period."""
    multiples, amplitudes, drift = spur.ripple(time, volts, start=PERIOD, cycles=cycles, period=PERIOD, harmonics=harmonics)
    return dict(zip(multiples, amplitudes)), drift


def test_conversion_of_a_known_ripple():
    # 25 mV at fref through 100 MHz/V: 2.5 MHz of deviation, beta 0.02, sidebands at 0.01 = -40 dBc.
    assert spur.spur_dbc(25e-3, 1, KVP, FREF) == pytest.approx(-40.0, abs=1e-9)
    # the same ripple at the third harmonic has a third of the index
    assert spur.spur_dbc(25e-3, 3, KVP, FREF) == pytest.approx(-40.0 - 20 * math.log10(3), abs=1e-9)
    # at fref/2 half the ripple gives the same index
    assert spur.spur_dbc(12.5e-3, 0.5, KVP, FREF) == pytest.approx(-40.0, abs=1e-9)


def test_ripple_reads_each_harmonic_through_the_tank_ripple_and_a_drift():
    time, volts = record([25e-3, 0.0, 5e-3], drift=0.3e-3)
    multiples, amplitudes, drift = spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD, harmonics=4)
    assert list(multiples) == [0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4]
    reading = dict(zip(multiples, amplitudes))
    assert reading[1] == pytest.approx(25e-3, rel=0.01)
    assert reading[3] == pytest.approx(5e-3, rel=0.02)
    assert reading[2] < 0.1e-3 and reading[4] < 0.1e-3
    assert drift == pytest.approx(0.3e-3, rel=0.02)
    dbc, multiple = spur.worst(multiples, amplitudes, KVP, FREF)
    assert multiple == 1
    assert dbc == pytest.approx(-40.0, abs=0.1)


def test_a_pure_reference_ripple_and_a_drift_give_no_half_tone():
    # unremoved, the drift's 1.2 mV over the window would put 190 uV in the fref/2 bin; the floor is
    # the tank ripple's interpolation, 3 uV
    reading, _ = read(*record([25e-3, 0.0, 5e-3], drift=0.3e-3))
    for multiple in (0.5, 1.5, 2.5, 3.5):
        assert reading[multiple] < 10e-6


def test_an_alternating_cosine_gives_its_sideband_at_half_the_reference():
    # 12.5 mV at 62.5 MHz: 1.25 MHz of deviation at a 62.5 MHz offset, beta 0.02, -40 dBc
    time, volts = record([], half=12.5e-3)
    multiples, amplitudes, drift = spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD, harmonics=4)
    reading = dict(zip(multiples, amplitudes))
    assert reading[0.5] == pytest.approx(12.5e-3, rel=0.01)
    assert reading[1] < 0.1e-3
    # single periods' means would have read 3 mV a period
    assert abs(drift) < 10e-6
    dbc, multiple = spur.worst(multiples, amplitudes, KVP, FREF)
    assert multiple == 0.5
    assert dbc == pytest.approx(-40.0, abs=0.1)


def test_an_alternating_square_under_a_drift():
    # +-6 mV flipping every period: 4/pi x 6 mV at fref/2 (-44.28 dBc), a third of that at 3 fref/2
    time, volts = record([], drift=0.3e-3, square=6e-3)
    multiples, amplitudes, drift = spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD, harmonics=4)
    reading = dict(zip(multiples, amplitudes))
    # single periods' means would have read -2.1 mV a period
    assert drift == pytest.approx(0.3e-3, rel=0.02)
    assert reading[0.5] == pytest.approx(4 / math.pi * 6e-3, rel=0.01)
    assert reading[1.5] == pytest.approx(4 / (3 * math.pi) * 6e-3, rel=0.02)
    assert reading[1] < 0.1e-3 and reading[2] < 0.1e-3
    dbc, multiple = spur.worst(multiples, amplitudes, KVP, FREF)
    assert multiple == 0.5
    assert dbc == pytest.approx(20 * math.log10(KVP * 4 / math.pi * 6e-3 / FREF), abs=0.1)
    assert dbc == pytest.approx(-44.28, abs=0.05)


def test_a_six_period_window_reads_the_same_tones():
    reading, drift = read(*record([10e-3], drift=-0.2e-3, half=4e-3, cycles=8), cycles=6)
    assert reading[0.5] == pytest.approx(4e-3, rel=0.01)
    assert reading[1] == pytest.approx(10e-3, rel=0.01)
    assert drift == pytest.approx(-0.2e-3, rel=0.02)


def test_the_largest_tone_in_both_orders_from_a_record():
    # 10 mV at fref (-48.0 dBc) is the larger ripple and the smaller spur beside 9 mV at fref/2
    # (-42.9); then 5 mV at fref/2 (-48.0) beside 25 mV at fref (-40.0)
    def largest(**tones):
        reading, _ = read(*record(**tones))
        return spur.worst(list(reading), list(reading.values()), KVP, FREF)
    half_first = largest(amplitudes=[10e-3], half=9e-3)
    fref_first = largest(amplitudes=[25e-3], half=5e-3)
    assert half_first[1] == 0.5 and fref_first[1] == 1
    assert half_first[0] == pytest.approx(spur.spur_dbc(9e-3, 0.5, KVP, FREF), abs=0.1)
    assert fref_first[0] == pytest.approx(-40.0, abs=0.1)


def test_the_worst_tone_in_both_orders():
    low_first = spur.worst([1, 2, 3], [1e-3, 0.0, 30e-3], KVP, FREF)
    high_first = spur.worst([1, 2, 3], [30e-3, 0.0, 1e-3], KVP, FREF)
    assert low_first[1] == 3 and high_first[1] == 1
    assert low_first[0] == pytest.approx(spur.spur_dbc(30e-3, 3, KVP, FREF))
    assert high_first[0] == pytest.approx(spur.spur_dbc(30e-3, 1, KVP, FREF))
    # equal ripples: the tone at fref/2 is the larger spur by 6 dB, whichever comes first
    assert spur.worst([0.5, 1], [5e-3, 5e-3], KVP, FREF)[1] == 0.5
    assert spur.worst([1, 0.5], [5e-3, 5e-3], KVP, FREF)[1] == 0.5


def test_a_halved_ripple_moves_the_spur_by_six_db():
    reading, _ = read(*record([12.5e-3]), harmonics=2)
    assert spur.worst([1, 2], [reading[1], reading[2]], KVP, FREF)[0] == pytest.approx(-46.02, abs=0.1)
    time, volts = record([], half=6.25e-3)
    assert spur.worst(*spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD, harmonics=2)[:2], KVP, FREF)[0] == \
        pytest.approx(-46.02, abs=0.1)


@pytest.mark.parametrize("cycles", [3, 5, 7])
def test_a_window_of_an_odd_count_of_periods_fails(cycles):
    time, volts = record([25e-3], half=5e-3, cycles=9)
    with pytest.raises(edges.MeasurementError, match="odd"):
        spur.ripple(time, volts, start=PERIOD, cycles=cycles, period=PERIOD)


@pytest.mark.parametrize("cycles", [0, 2, 4.5, float("nan")])
def test_a_window_without_two_whole_pairs_fails(cycles):
    time, volts = record([25e-3], cycles=9)
    with pytest.raises(edges.MeasurementError):
        spur.ripple(time, volts, start=PERIOD, cycles=cycles, period=PERIOD)


def garbled(change):
    time, volts = record([25e-3])
    return change(time.copy(), volts.copy())


def with_nan(time, volts):
    volts[len(volts) // 2] = float("nan")
    return time, volts


def with_swapped_times(time, volts):
    middle = len(time) // 2
    time[middle], time[middle + 1] = time[middle + 1], time[middle]
    return time, volts


@pytest.mark.parametrize("time, volts, match", [
    ([], [], "matching"),
    (*garbled(with_nan), "not a number"),
    (*garbled(with_swapped_times), "does not rise"),
    (*garbled(lambda time, volts: (time, volts[:-1])), "matching"),
])
def test_a_missing_or_garbled_record_fails(time, volts, match):
    with pytest.raises(edges.MeasurementError, match=match):
        spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD)


def test_a_window_beyond_the_record_fails():
    time, volts = record([25e-3], cycles=3)
    with pytest.raises(edges.MeasurementError, match="does not hold"):
        spur.ripple(time, volts, start=PERIOD, cycles=4, period=PERIOD)


@pytest.mark.parametrize("arguments", [(-1e-3, 1, KVP), (1e-3, 0, KVP), (1e-3, -0.5, KVP), (1e-3, 1, 0.0),
                                       (float("nan"), 1, KVP)])
def test_a_conversion_without_meaning_fails(arguments):
    with pytest.raises(edges.MeasurementError):
        spur.spur_dbc(*arguments, FREF)


@pytest.mark.parametrize("multiples, amplitudes", [([], []), ([0.5, 1], [1e-3]), ([0.5, 1], [1e-3, float("nan")])])
def test_tones_that_do_not_pair_up_fail(multiples, amplitudes):
    with pytest.raises(edges.MeasurementError):
        spur.worst(multiples, amplitudes, KVP, FREF)
