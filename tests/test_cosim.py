import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wakto import controller
from wakto.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_integral.sp"
IMAGE = ROOT / "build" / "rtl" / "cosim_integral.vvp"
CONTROLLER_DECK = ROOT / "tests" / "cases" / "cosim_controller.sp"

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
            # x64 for three quarters of the acquisition phase, x8 for its last quarter, then x1.
            step = KI * 64 if edge < ACQ_CYCLES - ACQ_CYCLES // 4 else KI * 8 if edge < ACQ_CYCLES else KI
            acc = max(acc - step, 0) if is_early else min(acc + step, ACC_MAX)
        after.append((acc >> 13, dith))
    return after


def window_average(values):
    inner = sum(values[1:-1]) + 0.5 * (values[0] + values[-1])
    return inner / (len(values) - 1)


def check_tools():
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    return spiceinit


def build_integral():
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["iverilog", "-g2012",
         f"-Pintegral_cosim.KI={KI}",
         f"-Pintegral_cosim.ACQ_CYCLES={ACQ_CYCLES}",
         f"-Pintegral_cosim.PRESET={PRESET}",
         "-o", str(IMAGE),
         str(ROOT / "rtl" / "integral_cosim.sv"), str(ROOT / "rtl" / "integral_path.sv")],
        check=True)


def run_deck(tmp_path, deck=DECK, build=build_integral):
    spiceinit = check_tools()
    build()

    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(deck.read_text().replace("$ROOT", str(ROOT)))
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



# CONTROLLER
# Manual warm start with KI = 0 written through the port: the codes hold their presets in TRACK.
CONTROLLER_PRESET = {"ctrl": 0x00, "loop": 0x03, "coarse": 11, "code": 165.5,
                     "write_ctrl": controller.ENABLE | controller.MANUAL | controller.WARM | controller.lock_window(4),
                     "write_loop": controller.loop_word(ki=0, acq_cycles=4)}
CONTROLLER_NETS = {**{f"fine{bit}": f"f{bit}" for bit in range(8)}, **{f"coarse{bit}": f"c{bit}" for bit in range(5)},
                   **{name: name for name in ("dith", "calfail", "lol", "locked", "vco_en", "pp_en", "ndiv31")}}


def build_controller():
    controller.compile_controller_cosim(IMAGE.parent, name="cosim_controller.vvp", **CONTROLLER_PRESET)


def test_controller_deck_matches_builder():
    lines = controller.controller_lines("$ROOT/build/rtl/cosim_controller.vvp", "ref", "early", "fb", "rst_n",
                                        CONTROLLER_NETS)
    assert lines in CONTROLLER_DECK.read_text(), "the deck's controller lines differ from controller_lines"
    header = CONTROLLER_DECK.read_text().splitlines()[1]
    assert "WRITE_CTRL=0x75 WRITE_LOOP=0xc0" in header
    assert CONTROLLER_PRESET["write_ctrl"] == 0x75 and CONTROLLER_PRESET["write_loop"] == 0xC0


def test_cosim_controller(tmp_path):
    figures = run_deck(tmp_path, CONTROLLER_DECK, build_controller)
    expected = {
        "vco_reset": 0, "vco_run": 1,        # enable written at the first edge
        "pp_first": 0, "pp_second": 1,       # TRACK at the second edge
        "fine_first": 128, "fine_second": 165, "fine_end": 165, "fine_min": 165, "fine_max": 165,
        "coarse_first": 11, "coarse_end": 11,
        "locked_early": 0, "locked_end": 1,
        "lol_max": 0, "calfail_max": 0, "ndiv31_max": 0,
    }
    for name, value in expected.items():
        assert name in figures, f"{name} not printed"
        assert figures[name] == value, f"{name} = {figures[name]}, expected {value}"
    # FRAC_SET 128 is half a step: the dither unit is on every other cycle.
    assert abs(figures["dith_avg"] - 0.5) < 0.01


# BUILDER
def test_fine_registers():
    assert controller.fine_registers(125.85) == (125, 218)
    assert controller.fine_registers(165.5) == (165, 128)
    assert controller.fine_registers(0) == (0, 0)
    assert controller.fine_registers(255.996) == (255, 255)
    for bad in (256.0, -0.01, "code", None, float("nan")):
        with pytest.raises(SimulationError):
            controller.fine_registers(bad)


def test_register_words():
    assert controller.loop_word(3, 256) == 0x03
    assert controller.loop_word(63, 4) == 0xFF
    assert controller.loop_word(0, 64) == 0x40
    assert controller.lock_window(32) == 0x00 and controller.lock_window(4) == 0x60
    for ki, acq in ((64, 256), (-1, 256), (3, 128), (3.0, 256)):
        with pytest.raises(SimulationError):
            controller.loop_word(ki, acq)
    with pytest.raises(SimulationError):
        controller.lock_window(12)


def test_controller_lines():
    lines = controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {"fine0": "f0", "pp_en": "pp"},
                                        supply="vdig")
    instance = next(line for line in lines.splitlines() if line.startswith("actl "))
    inputs, outputs = re.findall(r"\[([^]]*)\]", instance)
    assert inputs.split() == ["ctl_fb", "ctl_early", "ctl_rst", "ctl_clk"]
    assert outputs.split()[0] == "ctl_d_calfail" and outputs.split()[-1] == "ctl_d_fine0"
    assert len(outputs.split()) == 20
    assert "actl_in [fb early rst_n ref]" in lines
    buffers = [line for line in lines.splitlines() if line.endswith("sg13g2_buf_1")]
    assert len(buffers) == 20 and all(" vdig 0 " in line for line in buffers)
    assert "xctl_fine0 f0 ctl_a_fine0 vdig 0 sg13g2_buf_1" in buffers
    assert "xctl_pp_en pp ctl_a_pp_en vdig 0 sg13g2_buf_1" in buffers
    # Unbuffered outputs are the dac bridge's own nets.
    lines = controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {"fine0": "f0", "pp_en": "pp"},
                                        buffered=("pp_en",))
    bridge = next(line for line in lines.splitlines() if line.startswith("actl_out "))
    analog = re.findall(r"\[([^]]*)\]", bridge)[1].split()
    assert len(analog) == 20 and analog[-1] == "f0" and "ctl_a_pp_en" in analog and "ctl_calfail" in analog
    buffers = [line for line in lines.splitlines() if line.endswith("sg13g2_buf_1")]
    assert buffers == ["xctl_pp_en pp ctl_a_pp_en vdd 0 sg13g2_buf_1"]
    with pytest.raises(SimulationError):
        controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {}, buffered=("fine9",))
    with pytest.raises(SimulationError):
        controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {"fine8": "f8"})
    with pytest.raises(SimulationError):
        controller.controller_lines("x.vvp", "ref", "", "fb", "rst_n", {})
    with pytest.raises(SimulationError):
        controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {"fine0": "f", "fine1": "f"})


def test_compile_controller_cosim_rejects(tmp_path):
    for bad in ({"coarse": 32}, {"ctrl": 0x80}, {"write_loop": 256}, {"code": 300}, {"loop": -1}):
        with pytest.raises(SimulationError):
            controller.compile_controller_cosim(tmp_path, **bad)
    image = controller.compile_controller_cosim(tmp_path, code=100.25, write_ctrl=0x15)
    assert image.is_file() and image.stat().st_size > 0


def test_compile_balance_cosim_rejects_bad_monitors_and_late_writes(tmp_path):
    good = {"START": 22, "MIN_CYCLE": 8, "TOLERANCE": 164}
    for bad in ({"monitor": {"START": 22, "MIN_CYCLE": 8}}, {"monitor": {**good, "TOLERANCE": 0}},
                {"monitor": {**good, "START": 2.5}}, {"monitor": {**good, "SPAN": 3}},
                {"late_loop": 0x3f, "late_edge": 1}, {"late_loop": 0x3f, "late_edge": 1001}, {"late_loop": 256}):
        with pytest.raises(SimulationError):
            controller.compile_controller_cosim(tmp_path, **bad)
    image = controller.compile_controller_cosim(tmp_path, late_loop=0x3f, late_edge=20, monitor=good, name="balance.vvp")
    assert image.is_file() and image.stat().st_size > 0


def test_controller_lines_put_the_monitor_outputs_first():
    lines = controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {"settled": "done"}, monitor=True)
    bridge = next(line for line in lines.splitlines() if line.startswith("actl_out"))
    assert bridge.split("] [")[1].split()[:2] == ["done", "ctl_boundary"]
    with pytest.raises(SimulationError):
        controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {"settled": "done"})


def test_compile_lock_hold_cosim_rejects_bad_counts_and_a_second_watch(tmp_path):
    monitor = {"START": 22, "MIN_CYCLE": 8, "TOLERANCE": 164}
    for bad in ({"hold": 0}, {"hold": 1024}, {"hold": 100.0}, {"hold": True}, {"hold": 100, "monitor": monitor}):
        with pytest.raises(SimulationError):
            controller.compile_controller_cosim(tmp_path, **bad)
    image = controller.compile_controller_cosim(tmp_path, hold=100, name="hold.vvp")
    assert image.is_file() and image.stat().st_size > 0


def test_controller_lines_put_the_held_output_first():
    lines = controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {"held": "done"}, monitor="hold")
    bridge = next(line for line in lines.splitlines() if line.startswith("actl_out"))
    assert bridge.split("] [")[1].split()[:2] == ["done", "ctl_a_calfail"]
    for monitor in ("lock", "held"):
        with pytest.raises(SimulationError):
            controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {}, monitor=monitor)
    with pytest.raises(SimulationError):
        controller.controller_lines("x.vvp", "ref", "early", "fb", "rst_n", {"held": "done"}, monitor="balance")
