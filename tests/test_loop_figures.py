import numpy as np
import pytest

from wakto import controller, edges, settle, tencycle
from wakto.ngspice import SimulationError


def test_residual_takes_the_largest_magnitude_of_the_last_cycles():
    errors = np.concatenate([np.full(50, 200e-12), np.full(100, 3e-12)])
    errors[120] = -9e-12
    assert settle.residual(errors, 100) == pytest.approx(9e-12)
    errors[120] = 9e-12
    errors[130] = -11e-12
    assert settle.residual(errors, 100) == pytest.approx(11e-12)
    assert settle.residual(errors[::-1], 100) == pytest.approx(200e-12)


def test_balance_is_the_signed_mean():
    assert settle.balance(np.full(120, -4e-12), 100) == pytest.approx(-4e-12)
    assert settle.balance(np.full(120, 4e-12), 100) == pytest.approx(4e-12)


def test_short_runs_fail():
    with pytest.raises(edges.MeasurementError):
        settle.residual(np.zeros(99), 100)
    with pytest.raises(edges.MeasurementError):
        settle.balance(np.zeros(10), 100)


def test_correction_towards_zero_counts_and_the_wrong_way_does_not():
    open_errors = np.full(10, 100e-12)
    pulled = 100e-12 * 0.92 ** np.arange(10)
    assert tencycle.correction_sign(open_errors, pulled, 100e-12) == 1
    assert tencycle.correction_sign(-open_errors, -pulled, -100e-12) == 1
    pushed = 100e-12 * 1.08 ** np.arange(10)
    assert tencycle.correction_sign(open_errors, pushed, 100e-12) == 0
    assert tencycle.correction_sign(-open_errors, -pushed, -100e-12) == 0
    assert tencycle.correction_sign(open_errors, pulled, -100e-12) == 0
    assert tencycle.correction_sign(open_errors, open_errors, 100e-12) == 0


def test_correction_needs_matching_runs():
    with pytest.raises(edges.MeasurementError):
        tencycle.correction_sign(np.zeros(10), np.zeros(9), 1e-10)
    with pytest.raises(edges.MeasurementError):
        tencycle.correction_sign(np.zeros(10), np.zeros(10), 0)


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -5e-3, -10e-3)
    assert tencycle.power_mw(time, current, 1.2, 0, 4.9e-9) == pytest.approx(6.0)
    assert tencycle.power_mw(time, current, 1.2, 5.1e-9, 10e-9) == pytest.approx(12.0)
    with pytest.raises(edges.MeasurementError):
        tencycle.power_mw(time, current, 1.2, 11e-9, 12e-9)


def test_preset_word_holds_the_fraction():
    assert controller.preset_word(128) == 128 * 8192
    assert controller.preset_word(100.5) == 100 * 8192 + 4096
    with pytest.raises(SimulationError):
        controller.preset_word(256.0)
    with pytest.raises(SimulationError):
        controller.preset_word(-0.5)
