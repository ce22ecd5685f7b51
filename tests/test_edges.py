import numpy as np
import pytest

from wakto import edges


def square(period, delay, stop, step=1e-12, rise=20e-12, vdd=1.2):
    time = np.arange(0, stop, step)
    phase = ((time - delay) / period) % 1.0
    volts = np.where(phase < 0.5, np.clip(phase * period / rise, 0, 1), np.clip((1 - phase) * period / rise, 0, 1)) * vdd
    return time, volts


def test_rising_and_falling_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.0, 0.0, 1.0])
    assert edges.crossings(time, volts, 0.25) == pytest.approx([0.25, 2.25])
    assert edges.crossings(time, volts, 0.25, rising=False) == pytest.approx([1.75])


def test_frequency_of_a_sine():
    time = np.linspace(0, 20e-9, 20001)
    assert edges.frequency(time, np.sin(2 * np.pi * 4e9 * time), 0.0, 10) == pytest.approx(4e9, rel=1e-6)
    assert edges.frequency(time, np.sin(2 * np.pi * 2e9 * time), 0.0, 10) == pytest.approx(2e9, rel=1e-6)


def test_late_feedback_is_positive_and_early_negative():
    reference = np.arange(6) * 8e-9
    assert edges.pair_errors(reference, reference + 7e-12, 8e-9) == pytest.approx([7e-12] * 6)
    assert edges.pair_errors(reference, reference - 7e-12, 8e-9) == pytest.approx([-7e-12] * 6)


def test_errors_from_square_waves():
    tr, vr = square(8e-9, 1e-9, 40e-9)
    tf, vf = square(8e-9, 1.013e-9, 40e-9)
    errors = edges.pair_errors(edges.crossings(tr, vr, 0.6), edges.crossings(tf, vf, 0.6), 8e-9)
    assert errors == pytest.approx([13e-12] * len(errors), abs=0.2e-12)


def test_a_missing_feedback_edge_is_an_error():
    reference = np.arange(4) * 8e-9
    with pytest.raises(edges.MeasurementError):
        edges.pair_errors(reference, np.array([0.0, 8e-9]), 8e-9)
    with pytest.raises(edges.MeasurementError):
        edges.pair_errors(reference, np.array([]), 8e-9)


def test_count_error_finds_the_worst_in_either_order():
    fast = np.arange(200) * 0.25e-9 + 0.1e-9
    right = np.arange(5) * 8e-9
    assert edges.count_error(fast, right, 32) == 0
    assert edges.count_error(fast, right, 31) == 1
    uneven = np.array([0, 8e-9, 16.25e-9, 24e-9])
    assert edges.count_error(fast, uneven, 32) == 1
    assert edges.count_error(fast, np.array([0, 8.25e-9, 16e-9, 24e-9]), 32) == 1
    skipped = np.array([0, 16e-9, 24e-9])
    assert edges.count_error(fast, skipped, 32) == 32


def test_garbled_waveforms_fail():
    with pytest.raises(edges.MeasurementError):
        edges.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(edges.MeasurementError):
        edges.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(edges.MeasurementError):
        edges.frequency(np.linspace(0, 1e-9, 100), np.zeros(100))
