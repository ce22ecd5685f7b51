import math

import numpy as np
import pytest

from wakto import model
from wakto.model import ModelError

TYPICAL = {
    "temps": [-40.0, 27.0, 125.0], "fref": 125e6, "vcm": [0.601, 0.602, 0.603],
    "osc_a": [8.1002e-20, 8.1586e-20, 8.2440e-20], "osc_b": [-7.7059e-22] * 3, "osc_c": [-2.8563e-23] * 3,
    "kvp": [104.6e6] * 3, "kvp2": [0.0] * 3, "pp_step_pos": [0.199e9] * 3, "pp_step_neg": [0.199e9] * 3,
    "pp_offset": [2.4e-3] * 3, "pp_clip": [0.3e-9] * 3, "pp_pole": [0.4] * 3, "bb_offset": 0.0,
}


def second_order(frequencies, natural, damping):
    """|H| of wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * math.pi * np.asarray(frequencies)
    wn = 2 * math.pi * natural
    return np.abs(wn ** 2 / (s ** 2 + 2 * damping * wn * s + wn ** 2))


# BANDWIDTH AND PEAKING

def test_bandwidth_and_peaking_of_a_known_second_order_transfer():
    # zeta = 0.5: -3 dB at 1.272 fn, peak 1/(2 zeta sqrt(1 - zeta^2)) = 1.249 dB
    frequencies = np.geomspace(0.1e6, 10e6, 200)
    gains = second_order(frequencies, 1e6, 0.5)
    assert model.bandwidth(frequencies, gains) == pytest.approx(1.272e6, rel=0.005)
    assert model.peaking(gains) == pytest.approx(1.249, abs=0.01)


def test_bandwidth_on_the_bench_sweep_is_close():
    frequencies = np.array(model.MODULATION_HZ)
    gains = second_order(frequencies, 1.5e6, 0.5)
    assert model.bandwidth(frequencies, gains) == pytest.approx(1.272 * 1.5e6, rel=0.03)


def test_bandwidth_is_not_the_unity_crossing():
    # With zeta = 0.5, |H| = 1 at fn itself: a crossover read as the -3 dB point would give 1.0 MHz.
    frequencies = np.geomspace(0.1e6, 10e6, 200)
    gains = second_order(frequencies, 1e6, 0.5)
    assert model.bandwidth(frequencies, gains) > 1.2e6


def test_peaking_is_twenty_log():
    assert model.peaking([1.0, 1.2, 0.5]) == pytest.approx(20 * math.log10(1.2))
    assert model.peaking([0.9, 0.5, 0.1]) == 0.0
    assert model.peaking([0.5, 1.2, 1.0][::-1]) == pytest.approx(1.5836, abs=1e-3)


def test_bandwidth_takes_the_first_fall_below_three_db():
    frequencies = [1e6, 2e6, 4e6, 8e6]
    gains = [1.0, 10 ** (-2 / 20), 10 ** (-4 / 20), 10 ** (-2.5 / 20)]
    # -2 dB at 2 MHz and -4 dB at 4 MHz: -3 dB half-way in log f
    assert model.bandwidth(frequencies, gains) == pytest.approx(2 ** 1.5 * 1e6)


def test_bandwidth_needs_a_sweep_that_brackets_the_point():
    with pytest.raises(ModelError):
        model.bandwidth([1e6, 2e6], [1.0, 0.9])
    with pytest.raises(ModelError):
        model.bandwidth([1e6, 2e6], [0.5, 0.4])
    with pytest.raises(ModelError):
        model.bandwidth([2e6, 1e6], [1.0, 0.1])
    with pytest.raises(ModelError):
        model.bandwidth([1e6, 2e6], [1.0, 0.0])
    with pytest.raises(ModelError):
        model.peaking([])


# TRANSFER POINT FROM TWO RUNS

def modulated_log(amplitude, gain, tone, cycles=4000, fm=1.21e6, fref=125e6):
    nominal = (np.arange(cycles) + 10) / fref
    shift = amplitude * np.sin(2 * math.pi * fm * nominal)
    quadrature = amplitude * np.cos(2 * math.pi * fm * nominal)
    # output y = Re/Im of gain applied to the sine phasor, plus a tone that ignores the modulation's sign
    output = gain.real * shift + gain.imag * quadrature + tone * np.sin(2 * math.pi * fm * nominal + 0.3)
    table = np.zeros((cycles, 8))
    table[:, 0] = np.arange(cycles)
    table[:, 1] = nominal + shift
    table[:, 2] = shift
    table[:, 3] = output - shift
    return model.Log("transfer", 32, table)


def test_transfer_point_recovers_a_known_gain_and_drops_a_common_tone():
    gain = 0.6 * np.exp(-0.7j)
    plus = modulated_log(1e-12, gain, 0.4e-12)
    minus = modulated_log(-1e-12, gain, 0.4e-12)
    found, rms = model.transfer_point(plus, minus, 1.21e6)
    assert abs(found) == pytest.approx(0.6, rel=1e-6)
    assert rms > 0
    # one run alone carries the tone
    x, y, _ = model.phasors(plus, 1.21e6)
    assert abs(y / x) != pytest.approx(0.6, rel=0.05)


def test_transfer_point_needs_opposite_runs():
    plus = modulated_log(1e-12, 0.5 + 0j, 0.0)
    with pytest.raises(ModelError):
        model.transfer_point(plus, plus, 1.21e6)


# MODEL AGAINST THE SETTLING RUN

def test_model_error_is_the_largest_difference_over_common_cycles_in_both_orders():
    a = 200e-12 * 0.90 ** np.arange(40)
    b = 200e-12 * 0.85 ** np.arange(30)
    largest = np.max(np.abs(a[:30] - b))
    assert model.model_error_pct(a, b, 200e-12) == pytest.approx(100 * largest / 200e-12)
    assert model.model_error_pct(b, a, 200e-12) == pytest.approx(100 * largest / 200e-12)
    assert model.model_error_pct(a, b, -200e-12) == pytest.approx(100 * largest / 200e-12)


def test_model_error_takes_the_larger_of_unequal_differences_of_either_sign():
    a = np.array([0.0, 10.0, 0.0, 0.0])
    b = np.array([0.0, 0.0, 0.0, 30.0])
    assert model.model_error_pct(a, b, 100.0) == pytest.approx(30.0)
    assert model.model_error_pct(b, a, 100.0) == pytest.approx(30.0)
    b = np.array([0.0, 0.0, 0.0, -5.0])
    assert model.model_error_pct(a, b, 100.0) == pytest.approx(10.0)
    assert model.model_error_pct(b, a, 100.0) == pytest.approx(10.0)


def test_model_error_refuses_bad_input():
    with pytest.raises(ModelError):
        model.model_error_pct([], [1.0], 1.0)
    with pytest.raises(ModelError):
        model.model_error_pct([1.0], [1.0], 0.0)
    with pytest.raises(ModelError):
        model.model_error_pct([1.0, float("nan")], [1.0, 1.0], 1.0)


# RAMP, LOCK AND CALIBRATION FLAGS

def test_ramp_extremes_of_a_known_code_sequence_in_both_orders():
    blocks = np.array([[64 * k, 27.0, low, high, 20] for k, (low, high) in enumerate([(120, 130), (30, 140), (200, 242)])], float)
    low, high = model.ramp_extremes(blocks)
    assert low == pytest.approx(100 * 30 / 255)
    assert high == pytest.approx(100 * 242 / 255)
    assert model.ramp_extremes(blocks[::-1]) == (low, high)
    with pytest.raises(ModelError):
        model.ramp_extremes(np.zeros((0, 5)))
    with pytest.raises(ModelError):
        model.ramp_extremes(np.array([[0, 27.0, 10, 300, 20]]))


def write_log(path, lines, end=True):
    text = ["scenario ramp ratio 32"] + lines + (["end 9000"] if end else [])
    path.write_text("\n".join(text) + "\n")
    return path


def test_lock_and_loss_flags_from_a_known_log(tmp_path):
    log = model.read_log(write_log(tmp_path / "ramp.log", [
        "status 1 0 0 0 0", "status 300 3 0 0 0", "status 2000 5 0 0 0", "status 2100 5 1 0 0",
        "mark 2100 ramp", "status 4000 3 0 1 0", "status 6000 5 0 1 0", "status 6100 5 1 1 0",
        "status 7000 3 0 1 0", "status 8000 5 1 1 0", "block 2164 -39.9 120 131 20", "mark 8500 ramp_end"]))
    assert model.locked_at(log) == 2100
    assert model.lol_raised(log) == 2
    assert model.lol_raised(log, start=6500) == 1
    assert model.calfail_flag(log) == 0
    assert log.marks == {"ramp": 2100, "ramp_end": 8500}
    assert log.blocks.shape == (1, 5)


def test_a_flag_before_the_ramp_does_not_count(tmp_path):
    log = model.read_log(write_log(tmp_path / "ramp.log", [
        "status 1 5 0 1 0", "mark 2000 ramp", "status 2100 5 1 1 0"]))
    assert model.lol_raised(log) == 0


def test_calibration_failure_flag(tmp_path):
    log = model.read_log(write_log(tmp_path / "calfail.log", ["status 1 0 0 0 0", "status 9000 6 0 0 1"]))
    assert model.calfail_flag(log) == 1


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(ModelError):
        model.read_log(tmp_path / "none.log")
    with pytest.raises(ModelError):
        model.read_log(write_log(tmp_path / "short.log", ["status 1 0 0 0 0"], end=False))
    with pytest.raises(ModelError):
        model.read_log(write_log(tmp_path / "word.log", ["status 1 0 zero 0 0"]))
    with pytest.raises(ModelError):
        model.read_log(write_log(tmp_path / "count.log", ["cycle 0 1e-9 0 2e-10 20 128 0"]))
    with pytest.raises(ModelError):
        model.read_log(write_log(tmp_path / "kind.log", ["sample 1 2"]))
    (tmp_path / "head.log").write_text("cycle 0 1e-9 0 2e-10 20 128 0 0.6\nend 1\n")
    with pytest.raises(ModelError):
        model.read_log(tmp_path / "head.log")


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = model.write_params(tmp_path / "loop.params", TYPICAL, comment="typed")
    assert path.read_text().startswith("# typed\n")
    read = model.read_params(path)
    for name in model.NAMES:
        assert np.allclose(read[name], TYPICAL[name])


@pytest.mark.parametrize("change", [
    lambda p: p.pop("kvp"),
    lambda p: p.update(kvp3=[1.0, 2.0, 3.0]),
    lambda p: p.update(kvp=[1.0, 2.0]),
    lambda p: p.update(fref=[125e6]),
    lambda p: p.update(temps=[27.0, -40.0, 125.0]),
    lambda p: p.update(pp_pole=[0.4, float("nan"), 0.4]),
])
def test_bad_parameters_are_refused(tmp_path, change):
    params = {name: (list(value) if isinstance(value, list) else value) for name, value in TYPICAL.items()}
    change(params)
    with pytest.raises(ModelError):
        model.write_params(tmp_path / "bad.params", params)


@pytest.mark.parametrize("text", ["kvp 1 2\n", "kvp 1 2 x\n", "speed 1 2 3\n", "fref 1e6 2e6\n", "vcm 0.6 0.6 0.6\nvcm 0.6 0.6 0.6\n"])
def test_garbled_parameter_files_are_refused(tmp_path, text):
    path = model.write_params(tmp_path / "loop.params", TYPICAL)
    lines = [line for line in path.read_text().splitlines() if not line.startswith(text.split()[0] + " ")]
    path.write_text("\n".join(lines) + "\n" + text)
    with pytest.raises(ModelError):
        model.read_params(path)
    with pytest.raises(ModelError):
        model.read_params(tmp_path / "missing.params")


def test_preset_codes_land_on_the_target():
    for ratio in (31, 32):
        for temp in (-40.0, 27.0, 125.0):
            coarse, fine, frac = model.preset(TYPICAL, temp, ratio)
            frequency = model.oscillator_hz(TYPICAL, temp, coarse, fine + frac / 256)
            step = model.fine_gain(TYPICAL, temp, ratio * 125e6) / 256
            assert abs(frequency - ratio * 125e6) <= step


def test_interpolation_passes_through_the_three_temperatures():
    params = dict(TYPICAL, kvp=[90e6, 100e6, 130e6])
    for temp, value in zip(params["temps"], params["kvp"]):
        assert model.at_temperature(params, "kvp", temp) == pytest.approx(value)


# LOGIC BENCH OUTPUT

def test_logic_bench_failures_are_counted_and_a_short_run_fails():
    from wakto import logicbench
    output = "case a: pass\ncase b: FAIL (no lock)\ncase c: pass\ncases = 3\nfailures = 1\n"
    assert logicbench.count_failures(output) == 1
    assert logicbench.count_failures(output.replace("FAIL (no lock)", "pass")) == 0
    with pytest.raises(ModelError):
        logicbench.count_failures("case a: pass\ncase b: pass\ncases = 3\n")
    with pytest.raises(ModelError):
        logicbench.count_failures("case a: pass\n")
    with pytest.raises(ModelError):
        logicbench.count_failures("FATAL: params: no kvp line\ncases = 0\n")


def test_a_binary_parameter_file_is_refused(tmp_path):
    path = tmp_path / "loop.params"
    path.write_bytes(b"temps -40 27 125\n\xff\xfe\x00kvp\n")
    with pytest.raises(ModelError, match="not a text file"):
        model.read_params(path)
