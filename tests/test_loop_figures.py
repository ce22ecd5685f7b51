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


def test_drift_is_the_slope_a_cycle():
    cycles = np.arange(9)
    assert tencycle.drift(100e-12 + 0.8e-12 * cycles) == pytest.approx(0.8e-12)
    assert tencycle.drift(-100e-12 - 1.6e-12 * cycles) == pytest.approx(-1.6e-12)
    dithered = 100e-12 + 0.5e-12 * cycles + np.tile([1e-12, -1e-12, 0.0], 3)
    assert tencycle.drift(dithered) == pytest.approx(0.5e-12, abs=0.2e-12)


def test_drift_needs_three_finite_errors():
    with pytest.raises(edges.MeasurementError):
        tencycle.drift([1e-12, 2e-12])
    with pytest.raises(edges.MeasurementError):
        tencycle.drift([1e-12, np.nan, 2e-12, 3e-12])
    with pytest.raises(edges.MeasurementError):
        tencycle.drift(np.zeros((3, 3)))


def test_aim_code_lands_on_the_reference_period():
    # 1/period rises 0.2 % a code: 8 ns lies 0.3 codes above 125, in either order of the runs.
    per_code = 0.002 / 8e-9
    periods = {code: 1 / (1 / 8e-9 + (code - 125.3) * per_code) for code in (123, 125, 127, 130)}
    assert tencycle.aim_code((125, 127), (periods[125], periods[127])) == pytest.approx(125.3)
    assert tencycle.aim_code((127, 125), (periods[127], periods[125])) == pytest.approx(125.3)
    assert tencycle.aim_code((123, 130), (periods[123], periods[130])) == pytest.approx(125.3)
    assert tencycle.aim_code((127, 130), (periods[127], periods[130])) == pytest.approx(125.3)


def test_aim_code_refuses_bad_runs():
    with pytest.raises(edges.MeasurementError):
        tencycle.aim_code((125, 125), (8.0e-9, 8.1e-9))
    with pytest.raises(edges.MeasurementError, match="did not shorten"):
        tencycle.aim_code((125, 127), (7.99e-9, 8.01e-9))
    with pytest.raises(edges.MeasurementError):
        tencycle.aim_code((125, 127), (np.nan, 8.0e-9))
    with pytest.raises(edges.MeasurementError):
        tencycle.aim_code((125, 127), (0.0, 8.0e-9))


def test_settled_feedback_of_a_steady_square():
    from test_edges import square
    time, fb = square(8.004e-9, 1e-9, 36e-9, step=2e-12)
    _, ref = square(8e-9, 0.6e-9, 36e-9, step=2e-12)
    first, period, reference = tencycle.settled_feedback({"time": time, "v(fb)": fb, "v(ref)": ref}, 1.2)
    assert period == pytest.approx(8.004e-9, rel=1e-4)
    assert first == pytest.approx(1e-9 + 2 * 8.004e-9 + 10e-12, abs=2e-12)
    assert reference == pytest.approx(0.61e-9, abs=2e-12)
    with pytest.raises(edges.MeasurementError):
        tencycle.settled_feedback({"time": time[time < 14e-9], "v(fb)": fb[time < 14e-9], "v(ref)": ref[time < 14e-9]}, 1.2)
