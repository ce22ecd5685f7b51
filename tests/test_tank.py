import numpy as np
import pytest

from wakto import edges, tank


def table(frequency=4e9, amplitude=0.45, duty=0.5, supply_current=-2e-3, stop=8e-9, step=0.5e-12, vdd=1.2):
    time = np.arange(0, stop, step)
    phase = (time * frequency) % 1.0
    return {
        "time": time,
        "v(tankp)": 0.65 + amplitude / 2 * np.sin(2 * np.pi * frequency * time),
        "v(tankn)": 0.65 - amplitude / 2 * np.sin(2 * np.pi * frequency * time),
        "v(clk_out)": np.where(phase < duty, vdd, 0.0),
        "i(vcore)": np.full_like(time, supply_current),
    }


def test_frequency_and_swing_of_a_known_tank():
    assert tank.oscillation(table(4e9)) == pytest.approx(4e9, rel=1e-5)
    assert tank.oscillation(table(2e9)) == pytest.approx(2e9, rel=1e-5)
    assert tank.swing(table(amplitude=0.45)) == pytest.approx(0.45, rel=1e-3)
    assert tank.swing(table(amplitude=0.9)) == pytest.approx(0.9, rel=1e-3)


def test_duty_is_the_high_share_not_the_low_share():
    assert tank.duty(table(duty=0.3), 1.2) == pytest.approx(30, abs=0.2)
    assert tank.duty(table(duty=0.7), 1.2) == pytest.approx(70, abs=0.2)


def test_supply_current_is_positive_when_drawn():
    assert tank.current(table(supply_current=-2e-3), "vcore") == pytest.approx(2e-3, rel=1e-6)
    assert tank.current(table(supply_current=-4e-3), "vcore") == pytest.approx(4e-3, rel=1e-6)


def test_a_dead_clock_or_tank_fails():
    dead = table()
    dead["v(clk_out)"] = np.zeros_like(dead["time"])
    with pytest.raises(edges.MeasurementError):
        tank.duty(dead, 1.2)
    dead["v(tankn)"] = dead["v(tankp)"]
    with pytest.raises(edges.MeasurementError):
        tank.oscillation(dead)


def test_codes_reach_the_right_drivers():
    body = tank.deck(coarse=1, fine=2, dith=1, vh=0.6)
    assert "xdc0 c0 vdd vdd 0 sg13g2_buf_1" in body and "xdc1 c1 0 vdd 0 sg13g2_buf_1" in body
    assert "xdf1 f1 vdd vdd 0 sg13g2_buf_1" in body and "xdf0 f0 0 vdd 0 sg13g2_buf_1" in body
    assert "xddith dith vdd vdd 0 sg13g2_buf_1" in body
    with pytest.raises(ValueError):
        tank.deck(coarse=32, fine=0, dith=0, vh=0.6)
    with pytest.raises(ValueError):
        tank.deck(coarse=0, fine=256, dith=0, vh=0.6)


def test_the_tail_comes_from_the_bias_block_through_a_reader():
    body = tank.deck(coarse=16, fine=128, dith=0, vh=0.6)
    lines = [line.split("$")[0].split() for line in body.splitlines() if line and not line.startswith("*")]
    assert ["xbias", "en", "ibias_cp", "ibias_vco", "vcm", "vddb", "0", "bias"] in lines
    assert ["vitail", "ibias_vco", "itail", "0"] in lines
    assert not any(words[0].lower().startswith("i") for words in lines if words)
    assert "i(vitail)" in body.split("wrdata")[1]


def test_node_shunt_only_when_asked():
    assert "rshunt" not in tank.deck(coarse=4, fine=255, dith=0, vh=0.6)
    assert ".options method=trap rshunt=1e+09\n" in tank.deck(coarse=4, fine=255, dith=0, vh=0.6, shunt=1e9)
    assert tank.SHUNTS[0] is None


def ideal_bank(coarse_step=22e6, unit=1e6, start=3.5e9):
    low = start + coarse_step * np.arange(32)
    high = low + 255 * unit
    fine = [low[16]] + [low[16] + unit * (1 << bit) for bit in range(8)]
    return low, high, fine


def test_figures_of_an_ideal_bank():
    low, high, fine = ideal_bank()
    got = tank.tuning_figures(low, high, fine, below=4e9, above=4.02e9, top=high[-1] + 1e6)
    assert got["fmin_ghz"] == pytest.approx(3.5)
    assert got["fmax_ghz"] == pytest.approx((high[-1] + 1e6) / 1e9)
    assert got["overlap_frac"] == pytest.approx((255 - 22) / 255)
    assert got["kvp_mhz_per_v"] == pytest.approx(100)
    assert got["kf_mhz"] == pytest.approx(1.0)
    assert got["code_sense"] == 1
    assert [got[f"coarse_ratio_b{bit}"] for bit in range(1, 5)] == pytest.approx([2.0] * 4)
    assert [got[f"fine_ratio_b{bit}"] for bit in range(1, 8)] == pytest.approx([2.0] * 7)


def test_overlap_takes_the_worst_pair_in_either_order():
    low, high, fine = ideal_bank()
    for gap in (5, 25):
        shifted = low.copy()
        shifted[gap:] += 100e6
        shifted_high = shifted + 255e6
        got = tank.tuning_figures(shifted, shifted_high, fine, 4e9, 4.02e9, shifted_high[-1] + 1e6)
        assert got["overlap_frac"] == pytest.approx((255 - 122) / 255)


def test_a_band_or_fine_bit_that_goes_down_clears_code_sense():
    low, high, fine = ideal_bank()
    swapped = low.copy()
    swapped[[7, 8]] = swapped[[8, 7]]
    assert tank.tuning_figures(swapped, swapped + 255e6, fine, 4e9, 4.02e9, high[-1] + 1e6)["code_sense"] == 0
    weak = list(fine)
    weak[8] = fine[0] + 100e6
    assert tank.tuning_figures(low, high, weak, 4e9, 4.02e9, high[-1] + 1e6)["code_sense"] == 0
    assert tank.tuning_figures(low, high, fine, 4e9, 4.02e9, high[-1] - 1e6)["code_sense"] == 0


def test_a_short_sweep_is_refused():
    low, high, fine = ideal_bank()
    with pytest.raises(ValueError):
        tank.tuning_figures(low[:8], high[:8], fine, 4e9, 4.02e9, high[-1])
