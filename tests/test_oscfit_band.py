import threading

import pytest

from wakto import oscfit
from wakto.ngspice import SimulationError


def tank(frequencies, monkeypatch):
    """Stand in for the tank runs: measure() returns frequencies[coarse] and records each band run."""
    runs = []
    lock = threading.Lock()

    def measure(folder, name, coarse, fine, vh):
        with lock:
            runs.append(coarse)
        return frequencies[coarse]

    monkeypatch.setattr(oscfit, "measure", measure)
    return runs


def square_law(coarse, f0=4.6e9, share=0.0065):
    """1/f^2 linear in the band, rising with it: each band switches out the same capacitance."""
    return f0 / (1 + share * (31 - coarse)) ** 0.5


def test_nearest_band_on_a_square_law(monkeypatch):
    frequencies = [square_law(coarse) for coarse in range(32)]
    runs = tank(frequencies, monkeypatch)
    target = (frequencies[12] * 0.3 + frequencies[13] * 0.7)  # nearer band 13
    chosen, measured = oscfit.band(None, target, 0.6, "t")
    assert chosen == 13
    assert sorted(set(runs)) == sorted(measured) and len(runs) == len(set(runs))
    assert len(runs) <= 6


def test_nearest_band_when_the_guess_is_several_bands_off(monkeypatch):
    # A bent curve: the straight 1/f^2 line between the ends guesses band 16 or so, the target sits at 25.
    frequencies = [4.0e9 - 1e9 * (coarse / 31) ** 4 for coarse in range(32)]
    frequencies.reverse()  # rising with the band
    tank(frequencies, monkeypatch)
    target = frequencies[25] + 0.2 * (frequencies[26] - frequencies[25])
    chosen, _ = oscfit.band(None, target, 0.6, "t")
    assert chosen == min(range(32), key=lambda coarse: abs(frequencies[coarse] - target)) == 25


def test_nearest_band_below_the_guess(monkeypatch):
    frequencies = [3.0e9 + 1e9 * (coarse / 31) ** 0.25 for coarse in range(32)]
    tank(frequencies, monkeypatch)
    target = frequencies[2] + 0.9 * (frequencies[3] - frequencies[2])
    chosen, _ = oscfit.band(None, target, 0.6, "t")
    assert chosen == 3


def test_target_beyond_either_end_takes_the_end(monkeypatch):
    frequencies = [square_law(coarse) for coarse in range(32)]
    tank(frequencies, monkeypatch)
    assert oscfit.band(None, frequencies[31] * 1.05, 0.6, "t")[0] == 31
    assert oscfit.band(None, frequencies[0] * 0.95, 0.6, "t")[0] == 0


def test_given_ends_are_not_run_again(monkeypatch):
    frequencies = [square_law(coarse) for coarse in range(32)]
    runs = tank(frequencies, monkeypatch)
    oscfit.band(None, frequencies[20], 0.6, "t", {0: frequencies[0], 31: frequencies[31]})
    assert 0 not in runs and 31 not in runs


def test_a_tank_that_falls_with_the_band_fails(monkeypatch):
    tank([square_law(31 - coarse) for coarse in range(32)], monkeypatch)  # falling: wrong way round
    with pytest.raises(SimulationError, match="does not run above"):
        oscfit.band(None, 4.3e9, 0.6, "t")
