import math
import sys
from pathlib import Path

import numpy as np
import pytest

from wakto import jitter
from wakto.ngspice import SimulationError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise  # noqa: E402

KT = noise.BOLTZMANN * 300.15


# FOLDING AND INTEGRATION

def test_white_through_first_order_gives_its_integral():
    # S0 through 1/(1 + jf/fc) over f1..f2 integrates to S0 fc (atan(f2/fc) - atan(f1/fc)).
    f = noise.offsets()
    corner, density = 2e6, 1e-30
    transfer = 1 / (1 + 1j * f / corner)
    folded = noise.fold(f, {"white": (np.full(f.shape, density), transfer)})
    rms, shares = noise.jitter(f, folded)
    expected = density * corner * (math.atan(40e6 / corner) - math.atan(10e3 / corner))
    assert rms ** 2 == pytest.approx(expected, rel=0.05)
    assert shares == {"white": pytest.approx(1.0)}


def test_shares_follow_the_sources():
    f = noise.offsets()
    ones = np.ones(f.shape)
    folded = noise.fold(f, {"a": (ones * 3e-30, ones), "b": (ones * 1e-30, ones)})
    rms, shares = noise.jitter(f, folded)
    assert shares["a"] == pytest.approx(0.75) and shares["b"] == pytest.approx(0.25)
    assert rms == pytest.approx(math.sqrt(4e-30 * (40e6 - 10e3)), rel=0.01)


def test_proportional_loop_is_first_order():
    # No hold pole, the whole step within the cycle and a negligible integral path: H = k/(z - 1 + k),
    # whose corner is k fref / (2 pi) for a small k.
    k, fref = 0.01, 125e6
    loop = noise.Loop(fref=fref, ratio=32, k=k, pole=0.0, kf=1e6, ki=1e-9, kbb=1e12, transfer_share=1.0)
    f = noise.offsets((10e3, 2e6))
    corner = k * fref / (2 * math.pi)
    first_order = 1 / (1 + (f / corner) ** 2)
    measured = noise.integrate(f, np.abs(loop.reference(f)) ** 2)
    assert measured == pytest.approx(noise.integrate(f, first_order), rel=0.05)
    assert np.allclose(np.abs(loop.reference(f) + loop.oscillator(f)), 1.0)


def test_model_loop_bandwidth_and_peaking():
    # The model's typical loop: closed-loop -3 dB near 1.9 MHz, peaking under 1.5 dB.
    loop = noise.Loop(fref=125e6, ratio=32, k=0.037, pole=0.5, kf=1.0e6, ki=3, kbb=noise.bang_bang_gain(0.78e-12))
    f = noise.offsets((1e5, 2e7), 200)
    gain = 20 * np.log10(np.abs(loop.reference(f)))
    bandwidth = f[np.argmax(gain < -3)]
    assert 1.5e6 < bandwidth < 2.5e6
    assert 0 < gain.max() < 1.5


def test_integrate_refuses_bad_input():
    f = noise.offsets()
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, -np.ones(f.shape))
    with pytest.raises(noise.NoiseError):
        noise.integrate(f[::-1], np.ones(f.shape))
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.full(f.shape, np.nan))
    with pytest.raises(noise.NoiseError):
        noise.fold(f, {"short": (np.ones(3), np.ones(3))})
    with pytest.raises(noise.NoiseError):
        noise.jitter(f, {"none": np.zeros(f.shape)})


def test_loop_refuses_bad_parameters():
    with pytest.raises(noise.NoiseError):
        noise.Loop(fref=125e6, ratio=32, k=0.04, pole=1.0, kf=1e6, ki=3, kbb=1e12)
    with pytest.raises(noise.NoiseError):
        noise.Loop(fref=125e6, ratio=32, k=-0.04, pole=0.5, kf=1e6, ki=3, kbb=1e12)
    with pytest.raises(noise.NoiseError):
        noise.Loop(fref=125e6, ratio=32, k=float("nan"), pole=0.5, kf=1e6, ki=3, kbb=1e12)
    with pytest.raises(noise.NoiseError):
        noise.bang_bang_gain(0.0)


# SOURCES

def test_oscillator_phase_noise_follows_the_isf_formula():
    # Gamma = cos x, i_n^2/df constant: L = Gamma_rms^2 i_n^2/df / (2 q_max^2 (2 pi df)^2).
    q_max, density, carrier = 1e-12, 1e-22, 4e9
    phases = 2 * math.pi * np.arange(16) / 16
    a_w, a_f = noise.oscillator_sensitivity(np.cos(phases) / q_max, {"pair": np.full(16, density)})
    assert a_f == {}
    level = noise.phase_noise_dbc(1e6, noise.oscillator_time(1e6, carrier, a_w["pair"]), carrier)
    expected = 10 * math.log10(0.5 * density / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert float(level) == pytest.approx(expected, abs=0.05)


def test_noise_modulation_weights_the_sensitivity():
    # Noise only where the sensitivity is zero adds nothing; noise where it peaks adds its full weight.
    phases = 2 * math.pi * np.arange(16) / 16
    s = np.cos(phases)
    at_zero = np.where(np.abs(s) < 1e-9, 1.0, 0.0)
    at_peak = np.where(np.abs(s) > 0.999, 1.0, 0.0)
    a_zero, _ = noise.oscillator_sensitivity(s, {"d": at_zero})
    a_peak, _ = noise.oscillator_sensitivity(s, {"d": at_peak})
    assert a_zero["d"] == pytest.approx(0.0, abs=1e-12)
    assert a_peak["d"] == pytest.approx(2 / 16)


def test_flicker_folds_with_the_mean_of_the_sensitivity():
    phases = 2 * math.pi * np.arange(16) / 16
    _, symmetric = noise.oscillator_sensitivity(np.cos(phases), {"d": np.ones(16)}, {"d": np.ones(16)})
    _, offset = noise.oscillator_sensitivity(0.5 + np.cos(phases), {"d": np.ones(16)}, {"d": np.ones(16) * 4})
    assert symmetric["d"] == pytest.approx(0.0, abs=1e-12)
    assert offset["d"] == pytest.approx((0.5 * 2) ** 2)


def test_sampling_variance_of_equal_capacitors():
    # Cs = Ch = C: a quarter of kT/C from the reset and half of it from the transfer.
    assert noise.sampling_variance(1e-12, 1e-12, 27.0) == pytest.approx(0.75 * KT / 1e-12, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.sampling_variance(0.0, 1e-12, 27.0)


def test_white_pump_current_over_a_pulse():
    # A white current W over a pulse of width tau each cycle: variance W tau/2 a pulse, a white
    # sequence of density 2 (W tau/2)/fref.
    f = noise.offsets((1e4, 4e7), 5)
    charge = noise.pump_charge(f, lambda x: np.full(np.shape(x), 1e-22), 266e-12, 125e6)
    assert np.allclose(charge, noise.sampled_white(f, 1e-22 * 266e-12 / 2, 125e6), rtol=0.02)


def test_slow_pump_current_is_kept_cycle_to_cycle():
    # Noise far below fref reaches each pulse whole: S_q = tau^2 S_i.
    slow = noise.log_interpolator([1e3, 1e6, 2e6, 1e10], [1e-18, 1e-21, 1e-40, 1e-40])
    charge = noise.pump_charge(np.array([1e4]), slow, 266e-12, 125e6)
    assert charge[0] == pytest.approx(266e-12 ** 2 * float(slow(1e4)), rel=0.02)


def test_reference_level_gives_its_jitter():
    level = jitter.reference_level(125e-15, (12e3, 20e6), 125e6)
    f = noise.offsets((12e3, 20e6), 20)
    density = noise.reference_time(f, [(12e3, level)], 125e6)
    assert math.sqrt(noise.integrate(f, density)) == pytest.approx(125e-15, rel=0.01)


def test_log_interpolator_refuses_bad_input():
    with pytest.raises(noise.NoiseError):
        noise.log_interpolator([1e3, 1e3], [1.0, 2.0])
    with pytest.raises(noise.NoiseError):
        noise.log_interpolator([1e3, 1e4], [1.0, 0.0])


# THE KICK READER

def synthetic_kicks(gamma, charge_share, period=255e-12, count=16, drift=2e-16, skew=3e-15, step=1e-12):
    """A differential tank voltage with a phase step gamma(x)*share at each kick, a slowly growing period
    and the falling crossings skewed against the rising ones, as the tank deck shows."""
    kicks = jitter.kick_times(period, count)
    stop = kicks[-1] + (jitter.SPACING_CYCLES + 1) * period
    time = np.arange(0, stop, step)
    # Background phase of a period growing by drift each cycle.
    cycles = time / period
    phase = 2 * math.pi * (cycles - drift / period * cycles ** 2 / 2)
    steps, moved = [], 0.0
    for centre in kicks:
        x = (2 * math.pi * (centre / period - drift / period * (centre / period) ** 2 / 2) + moved) % (2 * math.pi)
        steps.append((x, gamma(x) * charge_share))
        moved += gamma(x) * charge_share
        phase = phase + np.where(time > centre, gamma(x) * charge_share, 0.0)
    volts = np.sin(phase) + skew * 2 * math.pi / period * np.cos(phase) ** 2
    return time, volts, kicks, steps


@pytest.mark.parametrize("gamma", [lambda x: np.cos(x - 0.2), lambda x: -0.6 * np.sin(x) + 0.1])
def test_phase_steps_read_known_kicks(gamma):
    time, volts, kicks, known = synthetic_kicks(gamma, 0.02)
    phases, steps = jitter.phase_steps(time, volts, kicks)
    for (x, expected), phase, step in zip(known, phases, steps):
        assert abs((phase - x + math.pi) % (2 * math.pi) - math.pi) < 0.005
        assert step == pytest.approx(expected, abs=0.02 * 0.02)


def test_sensitivity_sorted_and_scaled():
    phases = np.array([3.0, 1.0, 2.0, 0.5, 5.0, 4.0, 6.0, 2.5])
    steps = np.cos(phases) * 0.01
    x, s = jitter.sensitivity(phases, steps, 1e-14)
    assert np.all(np.diff(x) > 0)
    assert np.allclose(s, np.cos(x) * 0.01 / 1e-14)


def test_isf_series_recovers_harmonics():
    phases = np.linspace(0, 2 * math.pi, 32, endpoint=False) + 0.05
    values = 0.1 + np.cos(phases) - 0.3 * np.sin(2 * phases)
    series = jitter.isf_series(phases, values)
    rms, mean = jitter.isf_rms(series)
    assert mean == pytest.approx(0.1, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.5 + 0.045), rel=1e-6)
    assert np.allclose(jitter.isf_at(series, [0.0, math.pi / 4]), [1.1, 0.1 + math.cos(math.pi / 4) - 0.3])


def test_phase_steps_refuse_a_short_run():
    time, volts, kicks, _ = synthetic_kicks(np.cos, 0.02)
    cut = time < kicks[-1] + period_share(1.5)
    with pytest.raises(jitter.IsfError):
        jitter.phase_steps(time[cut], volts[cut], kicks)
    with pytest.raises(jitter.IsfError):
        jitter.phase_steps(time, np.ones_like(volts), kicks)


def period_share(cycles, period=255e-12):
    return cycles * period


def test_charge_swing_of_the_coil():
    # C = 1/(w^2 L): 2 nH at 3.92 GHz is 0.824 pF; 1 V gives 0.824 pC.
    assert jitter.charge_swing(3.92e9, 1.0) == pytest.approx(0.824e-12, rel=0.01)
    with pytest.raises(ValueError):
        jitter.charge_swing(3.92e9, 0.0)


# NGSPICE OUTPUT

RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xvco.xcore.xmn1.nsg13_lv_nmos\tvoltage-density
\t2\tonoise_n.xvco.xcore.xmn1.nsg13_lv_nmos_idid\tvoltage-density
\t3\tonoise_r.xvco.rcoil\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1e3
\t4e-11
\t4e-11
\t3e-11
\t5e-11
 1\t1e6
\t4e-12
\t4e-12
\t3e-12
\t5e-12
"""


def test_read_raw_and_devices(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW)
    raw = jitter.read_raw(path)
    assert np.allclose(raw["frequency"], [1e3, 1e6])
    devices, total = jitter.device_densities(raw)
    assert set(devices) == {"n.xvco.xcore.xmn1.nsg13_lv_nmos", "r.xvco.rcoil"}
    assert np.allclose(total, [25e-22, 25e-24])
    assert jitter.tank_group("n.xvco.xcore.xmn1.nsg13_lv_nmos") == "core pair"
    assert jitter.tank_group("n.xbias.xm6.nsg13_lv_pmos") == "tail, its bias and enable"
    assert jitter.tank_group("r.xvco.rcoil") == "coil and substrate"
    assert jitter.tank_group("n.xbuf.xm1n.nsg13_lv_nmos") == "loads and drivers"


def test_read_raw_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        jitter.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "g.raw"
    garbled.write_text(RAW.replace("\t3e-12", "\tthree"))
    with pytest.raises(SimulationError):
        jitter.read_raw(garbled)
    short = tmp_path / "s.raw"
    short.write_text(RAW.rsplit("\t5e-12", 1)[0])
    with pytest.raises(SimulationError):
        jitter.read_raw(short)


def test_devices_must_add_up(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(RAW.replace("\t5e-12", "\t9e-12"))
    with pytest.raises(SimulationError):
        jitter.device_densities(jitter.read_raw(path))
    with pytest.raises(SimulationError):
        jitter.device_densities({"frequency": np.ones(2)})
