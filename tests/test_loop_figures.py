import types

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


def aimed_period(code, ratio=32, centre=4.0e9, gain=0.8e6, at=120.0):
    """Feedback period of a deck whose frequency rises gain a code from centre at code at."""
    return ratio / (centre + gain * (code - at))


def test_preset_from_one_aim_run_takes_the_fit_gain():
    # 4 MHz short at code 120 with 0.8 MHz a code: the preset is 5 codes up.
    assert tencycle.preset(32, [(120, aimed_period(120, centre=3.996e9))], 0.8e6) == pytest.approx(125.0)
    # A fit gain twice the deck's lands 2.5 codes short.
    assert tencycle.preset(32, [(120, aimed_period(120, centre=3.996e9))], 1.6e6) == pytest.approx(122.5)
    # N = 31 at 3.875 GHz, 4 MHz too fast: the preset goes down.
    assert tencycle.preset(31, [(120, aimed_period(120, ratio=31, centre=3.879e9))], 0.8e6) == pytest.approx(115.0)


def test_preset_from_two_aim_runs_takes_the_deck_gain_in_either_order():
    points = [(120, aimed_period(120, centre=3.991e9, gain=0.7e6)), (133, aimed_period(133, centre=3.991e9, gain=0.7e6))]
    # 9 MHz short at 120 and 0.7 MHz a code: 12.857 codes up, whatever the fit's gain says.
    assert tencycle.preset(32, points, 0.8e6) == pytest.approx(120 + 9 / 0.7, abs=1e-6)
    assert tencycle.preset(32, points[::-1], 1.6e6) == pytest.approx(120 + 9 / 0.7, abs=1e-6)


def test_preset_refuses_garbled_aim_runs():
    good = (120, aimed_period(120))
    for points in ([], [good, good, good], [good, (121, np.nan)], [good, (121, 16.5e-9)], [good, (120, aimed_period(121))]):
        with pytest.raises(edges.MeasurementError):
            tencycle.preset(32, points, 0.8e6)
    # A deck whose frequency falls as the code rises.
    with pytest.raises(edges.MeasurementError):
        tencycle.preset(32, [good, (121, aimed_period(119))], 0.8e6)
    with pytest.raises(edges.MeasurementError):
        tencycle.preset(32, [good], -0.8e6)


def aim_table(fb_period, ratio, stop=24e-9, tank_period=None):
    from test_edges import square
    time, fb = square(fb_period, 1e-9, stop, step=2e-12)
    _, ref = square(8e-9, 0.6e-9, stop, step=2e-12)
    tank = 0.3 * np.sin(2 * np.pi * time / (tank_period or fb_period / ratio))
    return {"time": time, "v(fb)": fb, "v(ref)": ref, "v(xtop.tankp)": 0.65 + tank / 2, "v(xtop.tankn)": 0.65 - tank / 2}


def test_settled_feedback_of_a_steady_square():
    for ratio in (32, 31):
        first, period, reference = tencycle.settled_feedback(aim_table(8.004e-9, ratio), 1.2, ratio)
        assert period == pytest.approx(8.004e-9, rel=1e-5)
        # The first settled edge (17.0 ns) moved on by one period, past 20 ns.
        assert first == pytest.approx(1e-9 + 3 * 8.004e-9 + 10e-12, abs=3e-12)
        assert reference == pytest.approx(0.61e-9, abs=2e-12)
    # The period is the ratio times the tank's: a tank run at 32 read as 31 is a cycle short.
    _, period, _ = tencycle.settled_feedback(aim_table(8.004e-9, 32), 1.2, 31)
    assert period == pytest.approx(8.004e-9 * 31 / 32, rel=1e-5)
    # A tank 0.1 % fast gives a feedback period 0.1 % short, whatever the feedback edges say.
    _, period, _ = tencycle.settled_feedback(aim_table(8.004e-9, 32, tank_period=8.004e-9 / 32 / 1.001), 1.2, 32)
    assert period == pytest.approx(8.004e-9 / 1.001, rel=1e-5)


def test_settled_feedback_refuses_short_and_garbled_runs():
    table = aim_table(8.004e-9, 32)
    for end in (11e-9, 14e-9):
        short = {name: values[table["time"] < end] for name, values in table.items()}
        with pytest.raises(edges.MeasurementError):
            tencycle.settled_feedback(short, 1.2, 32)
    flat = {**table, "v(xtop.tankp)": np.full_like(table["time"], 0.65), "v(xtop.tankn)": np.full_like(table["time"], 0.65)}
    with pytest.raises(edges.MeasurementError):
        tencycle.settled_feedback(flat, 1.2, 32)
    with pytest.raises(edges.MeasurementError):
        tencycle.settled_feedback(table, 1.2, 33)
    with pytest.raises(KeyError):
        tencycle.settled_feedback({name: values for name, values in table.items() if name != "v(fb)"}, 1.2, 32)


def lock_table(locked_at, lol_at=None, stop=100e-9):
    time = np.linspace(0, stop, 1001)
    locked = np.where(time >= locked_at, 1.2, 0.0) if locked_at is not None else np.zeros_like(time)
    lol = np.where(time >= lol_at, 1.2, 0.0) if lol_at is not None else np.zeros_like(time)
    return {"time": time, "v(locked)": locked, "v(lol)": lol}


def test_lock_flag_needs_locked_high_and_lol_low_at_the_end():
    assert settle.lock_flag(lock_table(60e-9), 1.2) == 1
    assert settle.lock_flag(lock_table(None), 1.2) == 0
    assert settle.lock_flag(lock_table(60e-9, lol_at=80e-9), 1.2) == 0
    assert settle.lock_flag(lock_table(60e-9, lol_at=99.95e-9), 1.2) == 0
    late = lock_table(60e-9)
    late["v(locked)"][-1] = 0.0
    assert settle.lock_flag(late, 1.2) == 0


def test_lock_flag_fails_without_its_outputs():
    table = lock_table(60e-9)
    del table["v(lol)"]
    with pytest.raises(edges.MeasurementError, match="lol"):
        settle.lock_flag(table, 1.2)
    table = lock_table(60e-9)
    table["v(locked)"] = table["v(locked)"][:-1]
    with pytest.raises(edges.MeasurementError):
        settle.lock_flag(table, 1.2)
    table = lock_table(60e-9)
    table["v(lol)"][-1] = np.nan
    with pytest.raises(edges.MeasurementError):
        settle.lock_flag(table, 1.2)


def test_lock_cycle_counts_reference_edges_before_the_rise():
    reference = 2e-9 + 8e-9 * np.arange(12)
    assert settle.lock_cycle(reference, lock_table(61e-9), 1.2) == 8
    assert settle.lock_cycle(reference, lock_table(45e-9), 1.2) == 6
    assert settle.lock_cycle(reference, lock_table(None), 1.2) is None


def test_controller_outputs_map_the_fine_bank_and_others():
    outputs = settle.controller_outputs(settle.FINE_NETS, pp_en="pp_en")
    assert outputs["fine0"] == "f0" and outputs["fine7"] == "f7" and outputs["dith"] == "dith"
    assert outputs["pp_en"] == "pp_en"
    with pytest.raises(SimulationError):
        settle.controller_outputs(settle.FINE_NETS[:8])


def test_registers_start_in_manual_tracking_and_keep_extra_bits():
    from wakto import oscfit
    fit = oscfit.Fit(31, 0.6, 15, 114.45, 3.875e9, 0.84e6, 1e8, 0)
    values = settle.registers(fit, 114.45, controller.loop_word(3, 64), controller.PP_OFF)
    assert values["ctrl"] == controller.ENABLE | controller.MANUAL | controller.WARM | controller.NDIV31 | controller.PP_OFF
    assert values["write_ctrl"] == values["ctrl"] | controller.lock_window(settle.LOCK_WINDOW)
    assert values["write_loop"] == 1 << 6 | 3 and values["coarse"] == 15 and values["code"] == 114.45
    fit = oscfit.Fit(32, 0.6, 20, 122.5, 4e9, 0.9e6, 1e8, 0)
    assert settle.registers(fit, 122.5, None)["ctrl"] & controller.NDIV31 == 0


def test_stepped_edges_move_from_the_step_on():
    rises = settle.stepped_edges(2e-9, 5, 0.2e-9, 2)
    assert rises == pytest.approx([2e-9, 10e-9, 17.8e-9, 25.8e-9, 33.8e-9])
    late = settle.stepped_edges(2e-9, 4, -0.1e-9, 1)
    assert late == pytest.approx([2e-9, 10.1e-9, 18.1e-9, 26.1e-9])


def test_reference_source_has_every_edge_before_the_stop():
    text = settle.reference_source([2e-9, 10e-9, 17.8e-9], 15e-9)
    assert text.startswith("pwl(0 0 ") and text.endswith(")")
    words = text[4:-1].split()
    times = [float(word) for word in words[::2]]
    assert times == sorted(times)
    assert len(times) == 1 + 2 * 4
    assert times[1:5] == pytest.approx([2e-9, 2.1e-9, 6e-9, 6.1e-9])
    for bad in ([], [0.0, 8e-9], [2e-9, 5e-9], np.zeros((2, 2))):
        with pytest.raises(SimulationError):
            settle.reference_source(bad, 20e-9)


def test_inverse_square_form_holds_the_fit_near_its_preset():
    from wakto import oscfit
    fit = oscfit.Fit(32, 0.6, 20, 122.5, 4e9, 0.9e6, 110e6, -50e6)
    osc_a, osc_b, osc_c = fit.inverse_square()
    assert osc_b == 0 and osc_c < 0
    for code in (122.5, 124.5, 120.5):
        assert (osc_a + osc_c * code) ** -0.5 == pytest.approx(fit.frequency(code, 0.6), abs=2e3)
    slower = oscfit.Fit(32, 0.6, 20, 122.5, 4e9, 0.45e6, 110e6, -50e6).inverse_square()
    assert slower[2] == pytest.approx(osc_c / 2)
    with pytest.raises(SimulationError):
        oscfit.Fit(32, 0.6, 20, 122.5, 4e9, -0.9e6, 110e6, 0).inverse_square()


def test_model_share_is_the_difference_over_the_transistor_figure():
    assert tencycle.model_share_pct(40.0, 50.0) == pytest.approx(25.0)
    assert tencycle.model_share_pct(50.0, 40.0) == pytest.approx(20.0)
    assert tencycle.model_share_pct(-40.0, -50.0) == pytest.approx(25.0)
    assert tencycle.model_share_pct(-40.0, 40.0) == pytest.approx(200.0)
    for transistor, modelled in ((0.0, 1.0), (np.nan, 1.0), (1.0, np.inf)):
        with pytest.raises(edges.MeasurementError):
            tencycle.model_share_pct(transistor, modelled)


def test_model_parameters_are_flat_at_the_corner():
    from wakto import bench, model, oscfit
    fit = oscfit.Fit(31, 0.6016, 15, 114.45, 3.875e9, 0.84e6, 103e6, -48e6)
    propath = {"pp_step_pos": 0.2e9, "pp_step_neg": 0.19e9, "pp_offset": 2e-3, "pp_clip": 0.3e-9, "pp_pole": 0.4}
    params = bench.model_parameters(fit, propath, 125.0)
    model.check_params(params)
    assert params["temps"] == [-40.0, 27.0, 125.0]
    assert params["pp_step_neg"] == [0.19e9] * 3 and params["kvp"] == [103e6] * 3
    fine, frac = controller.fine_registers(fit.code0)
    assert model.oscillator_hz(params, 125.0, fit.coarse, fine + frac / 256) == pytest.approx(3.875e9, abs=5e3)
    del propath["pp_pole"]
    with pytest.raises(KeyError):
        bench.model_parameters(fit, propath, 27.0)


def varactor_table(rest, kick, decay, stop=14e-9):
    time = np.linspace(0, stop, 1401)
    gates = rest - kick * np.exp(-time / decay)
    gates[0] = rest
    return {"time": time, "v(xtop.xvco.varp)": gates, "v(xtop.xvco.varn)": gates}


def test_varactor_start_undoes_the_kick():
    assert tencycle.varactor_start(varactor_table(1.046, 0.062, 23e-9)) == pytest.approx(1.046 + 0.062, abs=1e-3)
    assert tencycle.varactor_start(varactor_table(1.046, -0.030, 23e-9)) == pytest.approx(1.046 - 0.030, abs=1e-3)
    assert tencycle.varactor_start(varactor_table(1.0, 0.040, 50e-9)) == pytest.approx(1.040, abs=1e-3)
    # a kick too small to fit is taken as it stands
    assert tencycle.varactor_start(varactor_table(1.0, 0.001, 23e-9)) == pytest.approx(1.0009, abs=2e-4)


def test_varactor_start_needs_both_windows():
    with pytest.raises(edges.MeasurementError):
        tencycle.varactor_start(varactor_table(1.0, 0.05, 23e-9, stop=8e-9))
    table = varactor_table(1.0, 0.05, 23e-9)
    table["v(xtop.xvco.varn)"] = table["v(xtop.xvco.varn)"].copy()
    table["v(xtop.xvco.varn)"][0] = np.nan
    with pytest.raises(edges.MeasurementError):
        tencycle.varactor_start(table)
    del table["v(xtop.xvco.varp)"]
    with pytest.raises(KeyError):
        tencycle.varactor_start(table)


def test_rest_code_makes_up_the_hold_node_rest():
    # -4.5 mV a cycle with a pole of 0.55 rests vh 10 mV low: 1.2 MHz at 120 MHz/V, 1.5 codes at 0.8 MHz.
    assert settle.rest_code(127.0, 0.8e6, 120e6, -4.5e-3, 0.55) == pytest.approx(128.5)
    # The opposite step, and twice the gain, each move the code the other way or twice as far.
    assert settle.rest_code(127.0, 0.8e6, 120e6, 4.5e-3, 0.55) == pytest.approx(125.5)
    assert settle.rest_code(127.0, 0.4e6, 120e6, -4.5e-3, 0.55) == pytest.approx(130.0)
    assert settle.rest_code(127.0, 0.8e6, 120e6, 0.0, 0.55) == pytest.approx(127.0)


def test_rest_code_refuses_garbled_figures():
    for args in ((127.0, 0.0, 120e6, 1e-3, 0.5), (127.0, 0.8e6, -1.0, 1e-3, 0.5), (127.0, 0.8e6, 120e6, 1e-3, 1.0),
                 (np.nan, 0.8e6, 120e6, 1e-3, 0.5), (127.0, 0.8e6, 120e6, None, 0.5)):
        with pytest.raises((edges.MeasurementError, TypeError)):
            settle.rest_code(*args)


def test_settling_deck_ends_on_the_watched_output():
    fit = types.SimpleNamespace(fc=4e9, ratio=32, kf=9e5, code0=128.0, kvp=1.2e8, kvp2=0.0, vcm=0.6)
    held = settle.deck(fit, "/x/hold.vvp", -0.25, 10, 0.2e-9, stop_level=0.6, watch="hold")
    assert "stop when v(held) > 0.6000" in held and "v(lol) v(held)" in held and "v(settled)" not in held
    balanced = settle.deck(fit, "/x/balance.vvp", -0.25, 10, 0.2e-9, stop_level=0.6)
    assert "stop when v(settled) > 0.6000" in balanced and "v(settled) v(boundary)" in balanced
    plain = settle.deck(fit, "/x/controller.vvp", -0.25, 10, 0.2e-9)
    assert "stop when" not in plain and "v(held)" not in plain
    with pytest.raises(SimulationError):
        settle.deck(fit, "/x/hold.vvp", -0.25, 10, 0.2e-9, stop_level=0.6, watch="lock")
