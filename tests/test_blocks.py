import math

import numpy as np
import pytest

from wakto import blocks, edges
from wakto.ngspice import SimulationError

# A TANK OF KNOWN L AND C
COIL = 2e-9
FIXED = 0.90e-12
COARSE_UNIT = 6e-15
FINE_UNIT = 0.12e-15


def law(coarse, fine):
    """A higher code removes capacitance: 1/f^2 = 4 pi^2 L (C0 - coarse*Cc - fine*Cf)."""
    return 1 / (2 * math.pi * math.sqrt(COIL * (FIXED - coarse * COARSE_UNIT - fine * FINE_UNIT)))


def known_terms():
    scale = 4 * math.pi ** 2 * COIL
    return scale * FIXED, -scale * COARSE_UNIT, -scale * FINE_UNIT


def test_fit_gives_back_a_known_lc_law():
    frequencies = [law(*point) for point in blocks.OSC_POINTS]
    a, b, c, worst = blocks.fit_oscillator(blocks.OSC_POINTS, frequencies)
    for found, known in zip((a, b, c), known_terms()):
        assert found == pytest.approx(known, rel=1e-9)
    assert worst < 1.0


def test_fit_reports_a_point_off_the_law():
    frequencies = [law(*point) for point in blocks.OSC_POINTS]
    frequencies[3] += 8e6
    *_, worst = blocks.fit_oscillator(blocks.OSC_POINTS, frequencies)
    assert 2e6 < worst < 8e6


def test_a_fit_past_the_limit_stops_the_measurement():
    frequencies = [law(*point) for point in blocks.OSC_POINTS]
    assert blocks.oscillator_terms(frequencies, 27)[3] < 1.0
    frequencies[1] += 3 * blocks.RESIDUAL_LIMIT
    with pytest.raises(SimulationError, match="another form"):
        blocks.oscillator_terms(frequencies, 27)
    with pytest.raises(SimulationError):
        blocks.oscillator_terms(frequencies[:3], 27)


def test_fit_refuses_a_code_that_lowers_the_frequency():
    frequencies = [law(31 - coarse, fine) for coarse, fine in blocks.OSC_POINTS]
    with pytest.raises(ValueError, match="code sense"):
        blocks.fit_oscillator(blocks.OSC_POINTS, frequencies)
    frequencies = [law(coarse, 255 - fine) for coarse, fine in blocks.OSC_POINTS]
    with pytest.raises(ValueError, match="code sense"):
        blocks.fit_oscillator(blocks.OSC_POINTS, frequencies)


def test_fit_refuses_garbled_input():
    frequencies = [law(*point) for point in blocks.OSC_POINTS]
    with pytest.raises(ValueError):
        blocks.fit_oscillator(blocks.OSC_POINTS[:3], frequencies[:3])
    with pytest.raises(ValueError):
        blocks.fit_oscillator(blocks.OSC_POINTS, frequencies[:-1])
    with pytest.raises(ValueError):
        blocks.fit_oscillator(blocks.OSC_POINTS, frequencies[:-1] + [math.nan])
    with pytest.raises(ValueError):
        blocks.fit_oscillator(blocks.OSC_POINTS, frequencies[:-1] + [-4e9])
    with pytest.raises(ValueError, match="span"):
        blocks.fit_oscillator([(16, fine) for fine in (0, 64, 128, 255)], [law(16, fine) for fine in (0, 64, 128, 255)])


def test_varactor_gains_from_three_points():
    kvp, kvp2 = blocks.varactor_gains(4.0e9 - 10e6 + 0.2e6, 4.0e9, 4.0e9 + 10e6 + 0.2e6)
    assert kvp == pytest.approx(100e6)
    assert kvp2 == pytest.approx(0.4e6 / (2 * 0.01))
    with pytest.raises(ValueError):
        blocks.varactor_gains(4.01e9, 4.0e9, 3.99e9)


# A PROPORTIONAL PATH OF KNOWN GAINS
POLE, OFFSET, SLOPE_POS, SLOPE_NEG, CLIP_POS, CLIP_NEG = 0.45, 2e-3, 2.0e8, 1.6e8, 0.7e-9, 1.2e-9


def path_levels(planted, pole=POLE):
    level, levels = 0.0, []
    for error in planted:
        if error > 0:
            step = SLOPE_POS * min(error, CLIP_POS)
        else:
            step = SLOPE_NEG * max(error, -CLIP_NEG)
        level = pole * level + step + OFFSET
        levels.append(level)
    return np.array(levels)


def planted_with_detector_skew(large=False):
    # the zero-error pulses read -3 ps, as the kit inverters make them
    if large:
        return np.array(blocks.cycle_errors(blocks.LARGE_ERRORS, blocks.LARGE_FIRST, blocks.LARGE_FILL)) - 3e-12
    return np.array(blocks.cycle_errors(blocks.SMALL_ERRORS, blocks.SMALL_FIRST, blocks.SMALL_FILL)) - 3e-12


def test_propath_fit_gives_back_known_gains():
    planted = planted_with_detector_skew()
    pole, offset, slope_pos, slope_neg, residual = blocks.fit_propath(planted, path_levels(planted))
    assert pole == pytest.approx(POLE, abs=1e-9)
    assert slope_pos == pytest.approx(SLOPE_POS, rel=1e-6)
    assert slope_neg == pytest.approx(SLOPE_NEG, rel=1e-6)
    assert offset == pytest.approx(OFFSET, rel=1e-6)
    assert residual < 1e-9
    large = planted_with_detector_skew(large=True)
    stepped_errors, stepped = blocks.steps(large, path_levels(large), pole)
    clip_pos, clip_neg = blocks.clip(stepped_errors, stepped, offset, slope_pos, slope_neg)
    assert clip_pos == pytest.approx(CLIP_POS, rel=1e-6)
    assert clip_neg == pytest.approx(CLIP_NEG, rel=1e-6)
    figures = blocks.propath_figures((planted, path_levels(planted)), (large, path_levels(large)))
    assert figures["pp_clip"] == pytest.approx(CLIP_POS, rel=1e-6)
    assert figures["pp_pole"] == pytest.approx(POLE, abs=1e-9)


def test_propath_fit_tells_the_signs_apart():
    planted = planted_with_detector_skew()
    _, _, slope_pos, slope_neg, _ = blocks.fit_propath(planted, path_levels(planted))
    assert slope_pos > slope_neg
    global SLOPE_POS, SLOPE_NEG
    SLOPE_POS, SLOPE_NEG = SLOPE_NEG, SLOPE_POS
    try:
        _, _, slope_pos, slope_neg, _ = blocks.fit_propath(planted, path_levels(planted))
    finally:
        SLOPE_POS, SLOPE_NEG = SLOPE_NEG, SLOPE_POS
    assert slope_pos < slope_neg


def test_propath_fit_refuses_a_wrong_sign_or_garbled_input():
    planted = planted_with_detector_skew()
    with pytest.raises(ValueError, match="against"):
        blocks.fit_propath(-planted, path_levels(planted))
    with pytest.raises(ValueError):
        blocks.fit_propath(planted[:-1], path_levels(planted))
    levels = path_levels(planted)
    levels[5] = math.nan
    with pytest.raises(ValueError):
        blocks.fit_propath(planted, levels)
    with pytest.raises(ValueError, match="unit circle"):
        blocks.fit_propath(planted, path_levels(planted, pole=1.02))
    with pytest.raises(ValueError, match="beyond"):
        blocks.fit_propath(planted_with_detector_skew(large=True), path_levels(planted_with_detector_skew(large=True)))


def pwl_wave(time, points):
    pairs = np.array([float(word) for word in points.split()]).reshape(-1, 2)
    return np.interp(time, pairs[:, 0], pairs[:, 1])


def detector_table(planted, skew=0.0, reset=0.25e-9, delay=0.4e-9):
    """ref from the reference source, fb from feedback_lines, each 30 ps late through its buffer, and
    up and dn as a tri-state detector makes them: each rises delay after its own input (dn skew later),
    both fall a reset after the later one. vh steps during phiT and carries an 8 GHz ripple."""
    time = np.arange(0, blocks.FIRST_EDGE + (len(planted) + 3) * blocks.PERIOD, 2e-12)
    sources = blocks.FIRST_EDGE + np.arange(len(planted) + 2) * blocks.PERIOD
    reference = " ".join(f"{start:.5e} 0 {start + 1e-10:.5e} 1.2 {start + 4e-9:.5e} 1.2 {start + 4.1e-9:.5e} 0"
                         for start in sources)
    table = {"time": time, "v(ref)": pwl_wave(time - 30e-12, "0 0 " + reference),
             "v(fb)": pwl_wave(time - 30e-12, blocks.feedback_lines(planted, "1.2"))}
    up, dn = ["0 0"], ["0 0"]
    for source, error in zip(sources, [0.0, 0.0] + list(planted)):
        end = source + max(error, 0.0) + delay + reset
        for points, start in ((up, source + delay), (dn, source + error + delay + skew)):
            points.append(f"{start:.5e} 0 {start + 2e-11:.5e} 1.2 {end:.5e} 1.2 {end + 2e-11:.5e} 0")
    table["v(up)"], table["v(dn)"] = pwl_wave(time, " ".join(up)), pwl_wave(time, " ".join(dn))
    levels = np.arange(len(planted)) * 1e-3
    ripple = 0.04 * np.sin(2 * np.pi * 8e9 * time)
    table["v(vcm)"] = 0.6 + 0.3 * ripple + time * 1e5
    changes = blocks.FIRST_EDGE + (np.arange(len(planted)) + 2) * blocks.PERIOD + 2e-9
    table["v(vh)"] = table["v(vcm)"] + np.concatenate([[0.0], levels])[np.searchsorted(changes, time)] + ripple
    return time, table, levels


def test_cycle_readings_take_the_error_at_the_detector_inputs():
    planted = blocks.cycle_errors((80e-12, -120e-12, 1e-9, -2e-9), 2, 1)
    time, table, levels = detector_table(planted)
    errors, read, node = blocks.cycle_readings(table, len(planted), 1.2, 0.6)
    # fb - ref at vdd/2: positive when the feedback comes late
    assert errors == pytest.approx(planted, abs=1e-13)
    assert errors[2] > 0 and errors[4] < 0
    reads = blocks.FIRST_EDGE + (np.arange(len(planted)) + 3) * blocks.PERIOD - blocks.READ_AT
    assert node == pytest.approx(reads * 1e5, abs=1e-6)
    assert read == pytest.approx(levels + reads * 1e5, abs=1e-6)


def test_cycle_readings_leave_the_detector_skew_out_of_the_error():
    # dn 20 ps behind up at every cycle: the pulse widths would read +20 ps, the inputs read the plant
    planted = blocks.cycle_errors((50e-12, -50e-12), 2, 1)
    _, table, _ = detector_table(planted, skew=20e-12)
    errors, _, _ = blocks.cycle_readings(table, len(planted), 1.2, 0.6)
    assert errors == pytest.approx(planted, abs=1e-13)


def test_cycle_readings_refuse_missing_or_garbled_waveforms():
    planted = blocks.cycle_errors((80e-12, -2e-9), 2, 1)
    time, table, _ = detector_table(planted)
    for name in ("v(dn)", "v(fb)"):
        garbled = dict(table)
        garbled[name] = np.zeros_like(time)
        with pytest.raises(edges.MeasurementError):
            blocks.cycle_readings(garbled, len(planted), 1.2, 0.6)
    garbled = dict(table)
    del garbled["v(ref)"]
    with pytest.raises(KeyError):
        blocks.cycle_readings(garbled, len(planted), 1.2, 0.6)
    # a second up pulse in one cycle, as a detector that double-fires would give
    garbled = dict(table)
    cycle = blocks.FIRST_EDGE + 3 * blocks.PERIOD
    garbled["v(up)"] = table["v(up)"] + 1.2 * ((time > cycle + 2e-9) & (time < cycle + 2.3e-9))
    with pytest.raises(edges.MeasurementError, match="single pulse"):
        blocks.cycle_readings(garbled, len(planted), 1.2, 0.6)
    # a run that ends before the last read
    last_read = blocks.FIRST_EDGE + (len(planted) + 2) * blocks.PERIOD - blocks.READ_AT
    short = {name: values[time < last_read] for name, values in table.items()}
    with pytest.raises(edges.MeasurementError, match="ends before"):
        blocks.cycle_readings(short, len(planted), 1.2, 0.6)


def test_feedback_edges_carry_the_planted_error():
    for error in (0.3e-9, -2e-9):
        words = [float(word) for word in blocks.feedback_lines([error, 0.0], "1").split()]
        times, volts = words[0::2], words[1::2]
        rising = [time for time, low, high in zip(times[1:], volts[1:], volts[2:]) if low == 0 and high == 1]
        assert len(rising) == 4
        nominal = blocks.FIRST_EDGE + np.arange(4) * blocks.PERIOD
        assert rising == pytest.approx(nominal + np.array([0.0, 0.0, error, 0.0]), abs=1e-15)
        assert all(np.diff(times) >= 0)


def test_the_deck_refuses_an_error_past_one_pulse_a_cycle():
    assert "xpfd ref fb up upb dn dnb vdd 0 pfd" in blocks.propath_body([2e-9, -2e-9], 1.0, "x.txt")
    with pytest.raises(ValueError, match="one detector pulse"):
        blocks.propath_body([2.5e-9], 1.0, "x.txt")
    with pytest.raises(ValueError):
        blocks.propath_body([0.0], 0.0, "x.txt")


# PARAMETERS AND DERIVED FIGURES
def parameters(**change):
    a, b, c = known_terms()
    params = {
        "temps": [-40.0, 27.0, 125.0], "fref": 125e6, "vcm": [0.6] * 3, "osc_a": [a] * 3, "osc_b": [b] * 3,
        "osc_c": [c] * 3, "kvp": [105e6] * 3, "kvp2": [0.0] * 3, "pp_step_pos": [2.0e8] * 3,
        "pp_step_neg": [2.0e8] * 3, "pp_offset": [0.0] * 3, "pp_clip": [0.5e-9] * 3, "pp_pole": [0.5] * 3,
        "bb_offset": 0.0,
    }
    params.update(change)
    return params


def test_derived_gain_matches_the_plan_figure():
    figures = blocks.derived(parameters())
    # 105 MHz/V x 0.2 mV/ps x (8 ns)^2 / 32 = 0.042, and 0.084 with a pole of 0.5
    assert figures["k"][1] == pytest.approx(0.042)
    assert figures["k_memory"][1] == pytest.approx(0.084)
    assert figures["crossover_hz"][1] == pytest.approx(0.084 * 125e6 / (2 * math.pi))
    assert figures["hold_pole_hz"][1] == pytest.approx(math.log(2) * 125e6 / (2 * math.pi))
    assert blocks.derived(parameters(), ratio=31)["k"][1] == pytest.approx(0.042 * 32 / 31)


def test_derived_fine_gain_and_integral_zero():
    figures = blocks.derived(parameters())
    target = 4e9
    kf = 4 * math.pi ** 2 * COIL * FINE_UNIT / 2 * target ** 3
    assert figures["kf_hz"][0] == pytest.approx(kf)
    assert figures["slew_hz_per_cycle"][0] == pytest.approx(3 * kf / 8192)
    kbb = math.sqrt(2 / math.pi) / 0.47e-12
    fz = 3 * kf / 8192 * kbb * 125e6 / (2 * math.pi * 105e6 * 2e8 / 0.5)
    assert figures["fz_hz"][0] == pytest.approx(fz)
    assert figures["fz_over_crossover"][0] == pytest.approx(fz / figures["crossover_hz"][0])


def test_derived_takes_each_temperature_in_its_place():
    figures = blocks.derived(parameters(kvp=[90e6, 105e6, 120e6]))
    assert figures["k"][0] < figures["k"][1] < figures["k"][2]
    figures = blocks.derived(parameters(kvp=[120e6, 105e6, 90e6]))
    assert figures["k"][0] > figures["k"][1] > figures["k"][2]


def test_parameters_with_a_missing_or_garbled_name_fail():
    params = parameters()
    del params["pp_pole"]
    with pytest.raises(ValueError, match="missing"):
        blocks.check(params)
    with pytest.raises(ValueError, match="unknown"):
        blocks.check(parameters(kf=[1e6] * 3))
    with pytest.raises(ValueError):
        blocks.check(parameters(kvp=[105e6, 105e6]))
    with pytest.raises(ValueError):
        blocks.check(parameters(temps=[27.0, -40.0, 125.0]))
    with pytest.raises(ValueError):
        blocks.check(parameters(bb_offset=math.nan))


def test_temperatures():
    assert blocks.temperatures(27) == (-40, 27, 125)
    assert blocks.temperatures(85) == (-40, 85, 125)
    assert blocks.temperatures(125) == (-40, 27, 125)
    assert blocks.temperatures(-40) == (-40, 27, 125)
    with pytest.raises(ValueError):
        blocks.temperatures(150)
    with pytest.raises(ValueError):
        blocks.temperatures("hot")


def test_temperature_follows_the_header():
    body = blocks.at_temperature(-40, "vsup vdd 0 1.2\n")
    assert body.startswith(".temp -40\n")


# ONE CORNER FROM FAKE RUNS
def fake_runs(monkeypatch, kvp=105e6, fail_at=None):
    def vcm_level(folder, temp):
        return 0.6

    def oscillator_run(folder, temp, coarse, fine, vh, tag=""):
        if (coarse, fine) == fail_at:
            raise SimulationError("no oscillation")
        return law(coarse, fine) * (1 + temp * 1e-5) + kvp * (vh - 0.6), 1.0

    def propath_run(folder, temp, vdd, vcm, swing, large):
        planted = planted_with_detector_skew(large)
        return planted, path_levels(planted), np.zeros(len(planted))

    monkeypatch.setattr(blocks, "vcm_level", vcm_level)
    monkeypatch.setattr(blocks, "oscillator_run", oscillator_run)
    monkeypatch.setattr(blocks, "propath_run", propath_run)


def test_measure_puts_each_figure_in_its_place(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    params = blocks.measure(tmp_path, 125, vdd=1.2)
    blocks.check(params)
    assert params["temps"] == [-40, 27, 125]
    assert params["kvp"] == pytest.approx([105e6] * 3)
    assert params["pp_pole"] == pytest.approx([POLE] * 3)
    assert params["pp_step_pos"] == pytest.approx([SLOPE_POS] * 3)
    assert params["pp_step_neg"] == pytest.approx([SLOPE_NEG] * 3)
    assert params["pp_clip"] == pytest.approx([CLIP_POS] * 3)
    a, b, c = known_terms()
    # a frequency 1e-5 a degree higher lowers 1/f^2 by 2e-5 a degree, the colder the higher
    assert params["osc_c"][0] == pytest.approx(c / (1 - 40e-5) ** 2, rel=1e-6)
    assert params["osc_c"][2] == pytest.approx(c / (1 + 125e-5) ** 2, rel=1e-6)
    assert params.derived["k"][1] == pytest.approx(105e6 * (SLOPE_POS + SLOPE_NEG) / 2 / (125e6 ** 2 * 32))


def test_measure_stops_on_a_failed_run(monkeypatch, tmp_path):
    fake_runs(monkeypatch, fail_at=(31, 255))
    with pytest.raises(SimulationError, match="no oscillation"):
        blocks.measure(tmp_path, 27, vdd=1.2)
    fake_runs(monkeypatch, kvp=-105e6)
    with pytest.raises(SimulationError, match="lowers the frequency"):
        blocks.measure(tmp_path, 27, vdd=1.2)


def test_settled_level_adds_the_rest_of_a_geometric_settling():
    cycles = np.arange(16)
    for final, start, ratio in ((-14e-3, 20e-3, 0.8), (6e-3, -9e-3, 0.5), (2e-3, 1e-3, 0.3)):
        assert blocks.settled_level(final + (start - final) * ratio ** cycles) == pytest.approx(final, abs=1e-6)
    assert blocks.settled_level(np.full(5, 3e-3)) == pytest.approx(3e-3)


def test_settled_level_refuses_what_does_not_settle():
    for levels in ([1e-3, 2e-3, 3e-3], [0.0, 1e-3, -1e-3, 1e-3], [0.0, 1e-3], [0.0, np.nan, 1e-3, 2e-3],
                   [0.0, 1e-3, 1.99e-3]):
        with pytest.raises(ValueError):
            blocks.settled_level(np.array(levels))


def test_pair_means_take_out_an_alternation_between_the_halves():
    final, start, ratio = 2e-3, 5e-3, 0.6
    pairs = final + (start - final) * ratio ** np.arange(8)
    alternating = np.repeat(pairs, 2) + np.tile([0.4e-3, -0.4e-3], 8)
    assert blocks.pair_means(alternating) == pytest.approx(pairs)
    assert blocks.settled_level(blocks.pair_means(alternating)) == pytest.approx(final, abs=1e-6)
    with pytest.raises(ValueError):
        blocks.settled_level(alternating)


def test_pair_means_count_back_from_the_last_reading():
    assert blocks.pair_means([9.0, 1.0, 3.0, 5.0, 7.0]) == pytest.approx([2.0, 6.0])
    assert blocks.pair_means([7.0, 1.0, 3.0, 5.0]) == pytest.approx([4.0, 4.0])


@pytest.mark.parametrize("levels", [[], [1.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_pair_means_refuse_too_few_or_garbled_readings(levels):
    with pytest.raises(ValueError):
        blocks.pair_means(levels)
