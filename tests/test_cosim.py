import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_integral.sp"
IMAGE = ROOT / "build" / "rtl" / "cosim_integral.vvp"

KI = 32
ACQ_CYCLES = 32
PRESET = 1050010  # fine code 128, fraction 1434/8192
ACC_MAX = 2**21 - 1

# Deck timing in ns: clock rises at 4 + 8k, early sign edges 1.5 ns after it.
PERIOD = 8.0
FIRST_EDGE = 4.0
LATE_FROM = 4805.5
TOGGLE_FROM = 9605.5
WINDOW = (1232, 2000)  # edges whose outputs the averages span, half cycles at the ends


def early_level(t):
    if t < LATE_FROM:
        return 1
    if t < TOGGLE_FROM:
        return 0
    return 1 if (t - TOGGLE_FROM) % (2 * PERIOD) < PERIOD else 0


def reference():
    """Codes and dither after each rising edge, from the register pipeline."""
    acc = PRESET
    phase = 0
    after = []
    for edge in range(WINDOW[1] + 1):
        total = phase + (acc & 8191)
        dith = total >> 13
        phase = total & 8191
        # Captured on the falling edge two cycles back, retimed on the last rising edge; the
        # first two edges after reset hold, since no falling edge precedes the first.
        if edge >= 2:
            is_early = early_level(FIRST_EDGE + PERIOD * (edge - 2) + PERIOD / 2)
            step = KI * 64 if edge < ACQ_CYCLES else KI
            acc = max(acc - step, 0) if is_early else min(acc + step, ACC_MAX)
        after.append((acc >> 13, dith))
    return after


def window_average(values):
    inner = sum(values[1:-1]) + 0.5 * (values[0] + values[-1])
    return inner / (len(values) - 1)


def run_deck(tmp_path):
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["iverilog", "-g2012",
         f"-Pintegral_cosim.KI={KI}",
         f"-Pintegral_cosim.ACQ_CYCLES={ACQ_CYCLES}",
         f"-Pintegral_cosim.PRESET={PRESET}",
         "-o", str(IMAGE),
         str(ROOT / "rtl" / "integral_cosim.sv"), str(ROOT / "rtl" / "integral_path.sv")],
        check=True)

    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    # A missing or foreign image is no error to ngspice: the outputs just stay at 0.
    log = result.stdout + result.stderr
    assert "Unable to open input file" not in log, "d_cosim could not open the image"
    assert "mismatched XSPICE/co-simulator" not in log, "the image's vectors do not match the instance"
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_cosim_integral(tmp_path):
    figures = run_deck(tmp_path)
    expected = reference()
    for name in ("fine_reset", "fine_early", "fine_late", "dith_avg", "level_avg"):
        assert name in figures, f"{name} not printed"

    # direction
    assert figures["fine_early"] < figures["fine_reset"], "early must lower the fine code"
    assert figures["fine_late"] > figures["fine_early"], "late must raise the fine code"

    # exact codes
    assert figures["fine_reset"] == expected[5][0]
    assert figures["fine_early"] == expected[599][0]
    assert figures["fine_late"] == expected[1199][0]

    # dither average under an alternating sign
    span = expected[WINDOW[0]:WINDOW[1] + 1]
    dith_expected = window_average([dith for _, dith in span])
    level_expected = window_average([code + dith for code, dith in span])
    assert 0.1 < dith_expected < 0.9
    assert abs(figures["dith_avg"] - dith_expected) < 0.003
    assert abs(figures["level_avg"] - level_expected) < 0.003

