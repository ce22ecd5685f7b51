import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("divider_plot", ROOT / "scripts" / "divider_plot.py")
divider_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_plot)


def test_window_is_the_last_four_periods():
    time = np.arange(0, 80e-9, 10e-12)
    fb = np.where((time % 8e-9) < 4e-9, 1.2, 0.0)
    start, stop = divider_plot.window(time, fb, 1.2)
    assert stop == pytest.approx(72e-9, abs=20e-12)
    assert stop - start == pytest.approx(32e-9, abs=20e-12)


def test_window_fails_on_a_stopped_fb():
    time = np.arange(0, 20e-9, 10e-12)
    with pytest.raises(divider_plot.PlotError):
        divider_plot.window(time, np.where(time < 9e-9, 0.0, 1.2), 1.2)


def test_waveforms_written_after_the_first_run():
    deck = "title\nR1 a 0 1\n.control\nrun\nmeas tran x avg v(a)\nrun\n.endc\n.end\n"
    lines = divider_plot.with_waveforms(deck).splitlines()
    assert lines[4].startswith("wrdata wave.txt ") and lines[3] == "run" and lines[6] == "run"
    with pytest.raises(divider_plot.PlotError):
        divider_plot.with_waveforms("title\nR1 a 0 1\n.end\n")


def test_missing_run_folder_fails(tmp_path):
    assert divider_plot.main([str(tmp_path / "spec" / "divider" / "none"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
