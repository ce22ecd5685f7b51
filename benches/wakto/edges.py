"""Edge times, phase errors and counts from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform that does not hold what the measurement needs."""


def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level in the given direction, by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and volts must be one-dimensional and of one length, two points or more")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(volts)):
        raise MeasurementError("time must not run backwards and volts must be finite")
    above = volts >= level
    at = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - volts[at]) / (volts[at + 1] - volts[at])
    return time[at] + share * (time[at + 1] - time[at])


def frequency(time, volts, level=0.0, cycles=10):
    """Mean frequency over the last cycles rising crossings."""
    edges = crossings(time, volts, level)
    if len(edges) < cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising crossings of {level} V, {cycles + 1} needed")
    return cycles / (edges[-1] - edges[-1 - cycles])


def pair_errors(reference, feedback, period):
    """Feedback minus reference edge time for each reference edge, pairing each with the nearest feedback edge.

    Positive means the feedback edge comes late. A reference edge with no feedback edge within half a
    period is a missing edge, which is an error."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if len(reference) == 0 or len(feedback) == 0:
        raise MeasurementError("no edges to pair")
    after = np.clip(np.searchsorted(feedback, reference), 0, len(feedback) - 1)
    before = np.clip(after - 1, 0, len(feedback) - 1)
    nearest = np.where(np.abs(feedback[before] - reference) < np.abs(feedback[after] - reference), feedback[before], feedback[after])
    errors = nearest - reference
    if np.any(np.abs(errors) > period / 2):
        raise MeasurementError(f"a reference edge has no feedback edge within half a period (largest gap {np.max(np.abs(errors)):.3g} s)")
    return errors


def counts(fast_edges, slow_edges):
    """Fast rising edges in each interval between successive slow rising edges."""
    fast_edges, slow_edges = np.asarray(fast_edges, float), np.asarray(slow_edges, float)
    if len(slow_edges) < 2:
        raise MeasurementError("two slow edges at least are needed to count")
    return np.diff(np.searchsorted(fast_edges, slow_edges))


def count_error(fast_edges, slow_edges, ratio):
    """Largest difference between the fast cycles counted in each slow cycle and the ratio."""
    found = counts(fast_edges, slow_edges)
    return int(np.max(np.abs(found - ratio)))
