import numpy as np
import pytest

from wakto import edges, settle

PERIOD = 8e-9
STEP = 10e-12


def monitored(toggle_after, settled=True, cycles=60, vdd=1.2):
    """A run's table: reference rising at 2 ns + n periods, the boundary toggling 100 ps after each
    reference edge in toggle_after, settled rising with the last toggle (or never)."""
    time = np.arange(0, 2e-9 + cycles * PERIOD, STEP)
    phase = ((time - 2e-9) % PERIOD) / PERIOD
    ref = np.where((time >= 2e-9) & (phase < 0.5), vdd, 0.0)
    level = np.zeros_like(time)
    for edge in toggle_after:
        level = np.where(time >= 2e-9 + edge * PERIOD + 100e-12, vdd - level, level)
    done = np.where(time >= 2e-9 + toggle_after[-1] * PERIOD + 100e-12, vdd, 0.0) if settled else np.zeros_like(time)
    return {"time": time, "v(ref)": ref, "v(boundary)": level, "v(settled)": done}


def limit_cycles(cycles=60, mean=5e-12, marks=(20, 36, 52), outside=40e-12):
    """Errors a cycle: a triangle limit cycle of 16 cycles about mean between the first and last mark,
    a far value elsewhere."""
    errors = np.full(cycles, outside)
    span = np.arange(marks[0], marks[-1])
    errors[span] = mean + 1e-12 * np.abs(((span - marks[0]) % 16) - 8) - 4e-12
    return errors


def test_balance_is_the_mean_over_the_two_compared_limit_cycles():
    # the reference edge index 0 is the first edge at 2 ns; a toggle after edge k marks error index k
    table = monitored([4, 20, 36, 52])
    mean, spread, span = settle.balance_at_rest(table, limit_cycles(), 1.2, 300)
    assert span == 32
    assert mean == pytest.approx(5e-12, abs=0.05e-12)
    assert 1e-12 < spread < 3e-12
    negative, _, _ = settle.balance_at_rest(table, limit_cycles(mean=-7e-12), 1.2, 300)
    assert negative == pytest.approx(-7e-12, abs=0.05e-12)


def test_balance_takes_the_last_three_boundaries_not_the_first():
    errors = limit_cycles(marks=(20, 36, 52))
    errors[4:20] = -30e-12
    early = settle.balance_at_rest(monitored([4, 20, 36]), errors, 1.2, 300)[0]
    late = settle.balance_at_rest(monitored([4, 20, 36, 52]), errors, 1.2, 300)[0]
    assert early == pytest.approx((-30e-12 + 5e-12) / 2, abs=0.2e-12)
    assert late == pytest.approx(5e-12, abs=0.05e-12)


def test_a_run_that_never_settled_fails():
    with pytest.raises(edges.MeasurementError, match="still moved after 300"):
        settle.balance_at_rest(monitored([4, 20, 36, 52], settled=False), limit_cycles(), 1.2, 300)


def test_too_few_limit_cycles_fail():
    with pytest.raises(edges.MeasurementError, match="two needed"):
        settle.balance_at_rest(monitored([20, 36]), limit_cycles(), 1.2, 300)


def test_missing_or_garbled_records_fail():
    table = monitored([4, 20, 36, 52])
    del table["v(boundary)"]
    with pytest.raises(edges.MeasurementError, match="boundary"):
        settle.balance_at_rest(table, limit_cycles(), 1.2, 300)
    table = monitored([4, 20, 36, 52])
    table["v(boundary)"][100] = np.nan
    with pytest.raises(edges.MeasurementError):
        settle.balance_at_rest(table, limit_cycles(), 1.2, 300)
    with pytest.raises(edges.MeasurementError, match="reference edges"):
        settle.balance_at_rest(monitored([4, 20, 36, 52]), limit_cycles()[:40], 1.2, 300)
