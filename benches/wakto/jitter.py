"""The oscillator's impulse sensitivity from charge kicks in one transient, its device noise from .noise at the cycle's bias points, the pump's noise, and the jitter estimate they give through the loop."""

import math
import sys
from pathlib import Path

import numpy as np

from . import edges, tank
from .ngspice import ROOT, SimulationError, read_table, run, run_converging, values

# The noise budget's equations live beside the loop model.
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

# KICKS
# Each kick is a trapezoid of charge between the tank's nodes, 1 ps edges and a 2 ps top: short
# against the 255 ps period, so its phase is read to about 1 % of a cycle.
KICK_EDGE = 1e-12
KICK_TOP = 2e-12
KICK_COUNT = 32
# The tank deck starts near its final swing; twelve cycles let the amplitude settle before the first kick.
LEAD_CYCLES = 12
# Between kicks: three cycles for the swing to recover, then three read cycles, which are also the
# next kick's cycles before it.
SETTLE_CYCLES = 3
READ_CYCLES = 3
SPACING_CYCLES = SETTLE_CYCLES + READ_CYCLES
# 200 steps a cycle near the kicks' phase steps, as jitter needs.
KICK_STEP = 1.25e-12
# Charge of a kick as a share of the tank's charge swing: small enough for a linear phase step,
# large enough to stand well above the crossings' scatter (about 4 fs, doc/jitter.md).
KICK_SHARE = 0.02
# Legendre terms of the slow background, and one more for every eight kicks
BACKGROUND_DEGREE = 4

# BIAS POINTS AND .NOISE
NOISE_POINTS = 16
LOW_SWEEP = "dec 1 1e3 1e6"
TANK_GROUPS = (("xvco.xcore.xmn", "core pair"), ("xvco.xcore.xmp", "core pair"), ("xvco.xcore.", "tail, its bias and enable"),
               ("xbias.", "tail, its bias and enable"),
               ("xvco.rcoil", "coil and substrate"), ("xvco.rsub", "coil and substrate"),
               ("xvco.xpvar", "varactor and its bias"), ("xvco.xrb", "varactor and its bias"),
               ("xvco.xc", "capacitor banks"), ("xvco.xf", "capacitor banks"), ("xvco.xdith", "capacitor banks"))

# PUMP
PUMP_SWEEP = "dec 1 1e3 1e9"
PUMP_PREFIXES = tuple(f"xprop.{name}" for name in ("xmpcs", "xmncs", "xmpsw", "xmnsw", "xmpen", "xmnen", "xmn0", "xmr", "xma",
                                                   "xcbn", "xcbp")) + ("xbias.", "xvcoload")

# THE TANK'S CHARGE SWING
# q_max = C*V of the differential tank, C from the coil and the frequency.
COIL_HENRY = 2.0e-9


def temperature_line(temp):
    """A .temp line after the signoff header, which replaces the header's."""
    return f".temp {temp:g}\n"


class IsfError(edges.MeasurementError):
    """Kicks whose phase steps cannot be read."""


def charge_swing(frequency, swing, inductance=COIL_HENRY):
    """q_max (C): the differential tank capacitance 1/(w^2 L) times the peak differential swing."""
    if not frequency > 0 or not swing > 0 or not inductance > 0:
        raise ValueError("frequency, swing and inductance must be positive")
    return swing / ((2 * math.pi * frequency) ** 2 * inductance)


def kick_times(period, count=KICK_COUNT, lead=LEAD_CYCLES, spacing=SPACING_CYCLES):
    """Centre times of the kicks: spacing periods apart plus 1/count of a period, so their phases step across the cycle."""
    return np.array([(lead + index * spacing + (index + 0.5) / count) * period for index in range(count)])


def kick_source(times, charge, name="ikick"):
    """A PWL current source that moves charge from tankn to tankp at each time (trapezoids of KICK_TOP + KICK_EDGE)."""
    peak = charge / (KICK_TOP + KICK_EDGE)
    points = ["0 0"]
    for centre in times:
        start = centre - KICK_TOP / 2 - KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {peak:.6g}", f"{start + KICK_EDGE + KICK_TOP:.6e} {peak:.6g}",
                   f"{start + 2 * KICK_EDGE + KICK_TOP:.6e} 0"]
    return (f"* KICKS\n* {len(times)} charge kicks of {charge:.4g} C from tankn into tankp\n"
            f"{name} tankn tankp pwl({' '.join(points)})\n")


def kick_run(folder, temp, coarse, fine, vh, period, charge, count=KICK_COUNT, name="isf_kicks"):
    """The tank deck with kicks of charge at kick_times(period); returns (table, kick times)."""
    times = kick_times(period, count)
    cycles = (times[-1] / period) + SPACING_CYCLES + 1
    data = f"{name}.txt"
    # The deck's own .tran runs about cycles*PERIOD_GUESS: stretch it to the measured period.
    guess = cycles * period / tank.PERIOD_GUESS
    body = lambda shunt: temperature_line(temp) + tank.deck(coarse, fine, 0, vh, guess, data, shunt,
                                                            extra=kick_source(times, charge), max_step=KICK_STEP)
    _, shunt = run_converging(folder, name, body, tank.SHUNTS, cpu_minutes=20, levels=("vco",))
    if shunt is not None:
        print(f"* {name}: operating point with a {shunt:g} ohm node shunt", flush=True)
    return read_table(Path(folder) / data), times


def zero_crossings(time, difference):
    """Every zero crossing of the differential voltage, rising and falling, in order, with the rising ones marked."""
    rising = edges.crossings(time, difference, 0.0)
    falling = edges.crossings(time, difference, 0.0, rising=False)
    both = np.concatenate([rising, falling])
    order = np.argsort(both)
    marks = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])[order]
    both = both[order]
    if len(both) < 4 or np.any(marks[1:] == marks[:-1]):
        raise IsfError("the tank's zero crossings do not alternate rising and falling")
    return both, marks


def phase_steps(time, difference, kicks, settle=SETTLE_CYCLES, read=READ_CYCLES):
    """(phase of each kick in rad after a rising zero crossing, phase step in rad) from the crossings.

    Every crossing from read cycles before the first kick to read cycles after the last settling,
    less those within a kick's settling, is fitted at once: a slow background in the crossing count
    n (Legendre terms, as the swing and the bias nodes still settle by a few fs a cycle), an offset
    of the rising crossings against the falling ones, and a step in time at each kick. A step dt
    earlier is a phase advance 2*pi*dt/T."""
    crossings, rising = zero_crossings(time, difference)
    kicks = np.sort(np.asarray(kicks, float))
    if kicks.ndim != 1 or len(kicks) == 0:
        raise IsfError("no kicks to read")
    period = 2 * np.median(np.diff(crossings))
    margin = KICK_TOP / 2 + KICK_EDGE
    used = (crossings > kicks[0] - read * period) & (crossings < kicks[-1] + (settle + read) * period)
    for centre in kicks:
        used &= ~((crossings > centre - margin) & (crossings < centre + settle * period))
    for first, second in zip(kicks[:-1], kicks[1:]):
        if np.sum(used & (crossings > first) & (crossings < second)) < 2 * read - 1:
            raise IsfError(f"the kicks at {first * 1e9:.3f} and {second * 1e9:.3f} ns leave fewer than "
                           f"{2 * read - 1} settled crossings between them")
    if np.sum(used & (crossings < kicks[0])) < 2 * read - 1 or np.sum(used & (crossings > kicks[-1])) < 2 * read - 1:
        raise IsfError("the run holds too few crossings before the first kick or after the last one's settling")
    count = np.arange(len(crossings), dtype=float)
    span = count[used]
    scaled = (count - span.mean()) / (np.ptp(span) / 2)
    degree = BACKGROUND_DEGREE + len(kicks) // 8
    columns = [np.polynomial.legendre.Legendre.basis(order)(scaled) for order in range(degree + 1)]
    columns.append(rising.astype(float))
    columns += [(crossings > centre).astype(float) for centre in kicks]
    design = np.column_stack(columns)[used]
    solution, *_ = np.linalg.lstsq(design, crossings[used], rcond=None)
    half = solution[1] / (np.ptp(span) / 2)
    if not 0.4 * period < half < 0.6 * period:
        raise IsfError(f"the fitted half period {half * 1e12:.2f} ps is not half of {period * 1e12:.2f} ps")
    jumps = solution[degree + 2:]
    phases = []
    for centre in kicks:
        last_rise = crossings[rising & (crossings < centre - margin)]
        if len(last_rise) == 0:
            raise IsfError(f"no rising crossing before the kick at {centre * 1e9:.3f} ns")
        phases.append(2 * math.pi * ((centre - last_rise[-1]) / period % 1.0))
    return np.array(phases), -2 * math.pi * jumps / period


def sensitivity(phases, steps, charge):
    """The sensitivity s(x) = dphi/dq (rad/C) at each kick's phase, sorted by phase; Gamma is s*q_max."""
    phases, steps = np.asarray(phases, float), np.asarray(steps, float)
    if phases.shape != steps.shape or phases.ndim != 1 or len(phases) < 8:
        raise IsfError("need one phase step for each of eight kicks or more")
    if not charge or not math.isfinite(charge):
        raise IsfError("the kick charge must be finite and not zero")
    order = np.argsort(phases)
    return phases[order], steps[order] / charge


# BIAS POINTS OF THE CYCLE

def bias_points(table, before, count=NOISE_POINTS):
    """(phase in rad, v(tankp), v(tankn)) at count points of the last whole cycle that ends before the
    time before, the phase counted from the rising zero crossing of the differential voltage."""
    time = table["time"]
    difference = table["v(tankp)"] - table["v(tankn)"]
    rising = edges.crossings(time, difference, 0.0)
    rising = rising[rising < before]
    if len(rising) < 2:
        raise IsfError(f"no whole cycle before {before * 1e9:.3f} ns")
    start, stop = rising[-2], rising[-1]
    phases = 2 * math.pi * np.arange(count) / count
    times = start + (stop - start) * np.arange(count) / count
    return phases, np.interp(times, time, table["v(tankp)"]), np.interp(times, time, table["v(tankn)"])


# DEVICE NOISE INTO THE TANK

def held_lines(tankp, tankn):
    """Sources that hold the tank's nodes at one bias point, and sense = (i into tankp - i into tankn)/2 at 1 V/A."""
    return f"""
* HELD TANK
* Ideal sources hold the tank's nodes at one point of the cycle; the current that the devices push
* into each node flows into its source, and sense carries half their difference, the current that a
* charge kick between the nodes stands for.
vsp tankp 0 dc {tankp:.5f} ac 1
vsn tankn 0 dc {tankn:.5f}
hsp sense mid vsp 0.5
hsn mid 0 vsn -0.5
"""


def tank_noise_body(coarse, fine, vh, tankp, tankn, frequency, shunt=None):
    """Deck body: .noise of the sensed tank current at each bias point, near the carrier (white) and
    from 1 kHz to 1 MHz (flicker). Each analysis's spectra are written as an ASCII raw file."""
    lines = ["set filetype=ascii"]
    analysis = 0
    for index, (p, n) in enumerate(zip(tankp, tankn)):
        lines += [f"alter vsp dc={p:.5f}", f"alter vsn dc={n:.5f}"]
        for name, sweep in (("white", f"lin 2 {frequency:.6g} {frequency * 1.001:.6g}"), ("low", LOW_SWEEP)):
            # Each analysis of two points or more makes a spectra plot and then an integrated one.
            lines += [f"noise v(sense) vsp {sweep} 1", f"setplot noise{2 * analysis + 1}", f"write {name}{index}.raw"]
            analysis += 1
    return (tank.circuit(coarse, fine, 0, vh, shunt, extra=held_lines(tankp[0], tankn[0]))
            + "\n* The kit's default solver (KLU) breaks .noise.\n.options sparse\n.control\n" + "\n".join(lines) + "\n.endc\n")


def read_raw(path):
    """An ASCII raw file of one plot: {vector name: values}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(variables)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = np.array([float(word) for word in values], float).reshape(points, variables + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path} is not an ASCII raw file of one plot ({error})") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def device_densities(raw):
    """{device: output noise density^2 at each frequency} of the devices (not their generators), and
    the total; the devices' sum must make the total within 1 %."""
    if "onoise_spectrum" not in raw:
        raise SimulationError("the noise plot holds no onoise_spectrum")
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(2, len(parts))):
            continue
        devices[name[len("onoise_"):]] = raw[name] ** 2
    total = raw["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if not np.all(np.abs(summed - total) <= 0.01 * total):
        raise SimulationError(f"the devices' noise ({summed}) does not add up to the total ({total})")
    return devices, total


def tank_group(device):
    """The part of the oscillator a device belongs to, by its instance path."""
    path = device.split(".", 1)[1] if "." in device else device
    for prefix, group in TANK_GROUPS:
        if path.startswith(prefix):
            return group
    return "loads and drivers"


def tank_noise(folder, temp, coarse, fine, vh, points, frequency, name="isf_noise"):
    """Per device at each bias point: the white density near the carrier (A^2/Hz) and the flicker
    coefficient (A^2, density F/f) of the sensed tank current."""
    phases, tankp, tankn = points
    _, shunt = run_converging(folder, name, lambda shunt: temperature_line(temp) + tank_noise_body(coarse, fine, vh, tankp, tankn, frequency, shunt),
                              tank.SHUNTS, cpu_minutes=10, levels=("vco",))
    if shunt is not None:
        print(f"* {name}: operating point with a {shunt:g} ohm node shunt", flush=True)
    white, flicker = {}, {}
    for index in range(len(phases)):
        devices, _ = device_densities(read_raw(Path(folder) / f"white{index}.raw"))
        low_raw = read_raw(Path(folder) / f"low{index}.raw")
        frequencies = low_raw["frequency"]
        low, _ = device_densities(low_raw)
        for device, density in devices.items():
            white.setdefault(device, []).append(float(density[0]))
            slope = low[device][0] - low[device][-1]
            flicker.setdefault(device, []).append(max(0.0, slope) / (1 / frequencies[0] - 1 / frequencies[-1]))
    lengths = {len(values) for values in white.values()} | {len(values) for values in flicker.values()}
    if lengths != {len(phases)}:
        raise SimulationError("a device is missing from a bias point's noise")
    return {device: np.array(values) for device, values in white.items()}, {device: np.array(values) for device, values in flicker.items()}


# PUMP NOISE

def pump_noise_body(vdd, vcm):
    """Deck body: the bias block and propath with both pump sources on, as through the detector's
    reset pulse, and the reference high, so the dump switch carries the pump's output into a held vcm.
    The log gives the up source's current; the raw file the noise of the current into vcm."""
    return f"""
.include "{tank.stdcells()}"
vsup vdd 0 {{vdd}}
xen en vdd 0 sg13g2_tiehi
xbias en ibcp ibvco vcmb vdd 0 bias
xvcoload ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* DETECTOR OUTPUTS AND REFERENCE HELD
* Both sources on; ref high puts the path in phiT, where the dump switch ties pout to vcm.
vup up 0 dc {vdd:.4f}
vupb upb 0 dc 0
vdn dn 0 dc {vdd:.4f}
vdnb dnb 0 dc 0
vref ref 0 dc {vdd:.4f}

* VCM HELD AND SENSED
* The bias block's vcm is replaced by a source at its level, whose current is the pump's output.
vvcm vcm 0 dc {vcm:.4f} ac 1
hsense sense 0 vvcm 1

xprop up upb dn dnb ref en vcm vh ibcp vdd 0 propath

* The kit's default solver (KLU) breaks .noise.
.options sparse
.control
set filetype=ascii
alter vdn dc=0
alter vdnb dc={vdd:.4f}
op
let pump_up_current = i(vvcm)
print pump_up_current
alter vdn dc={vdd:.4f}
alter vdnb dc=0
noise v(sense) vvcm {PUMP_SWEEP} 1
setplot noise1
write pump.raw
.endc
"""


def pump_noise(folder, vdd, vcm, temp, name="pump_noise"):
    """(up current in A, frequencies, density of the pump's output current in A^2/Hz at each) from the
    pump's devices and its bias; the switches' and clocks' noise into vcm is left out."""
    log = run(folder, name, temperature_line(temp) + pump_noise_body(vdd, vcm), cpu_minutes=5)
    found = values(log)
    if "pump_up_current" not in found:
        raise SimulationError(f"no pump_up_current in {folder}/{name}.log")
    current = found["pump_up_current"]
    if not 50e-6 < current < 500e-6:
        raise SimulationError(f"the pump's up source gives {current * 1e6:.1f} uA into vcm, not a pump current")
    raw = read_raw(Path(folder) / "pump.raw")
    devices, _ = device_densities(raw)
    pump = [device for device in devices if pump_device(device)]
    if not pump:
        raise SimulationError("no pump device in the pump's noise")
    return current, raw["frequency"], sum(devices[device] for device in pump)


def pump_device(device):
    """True for the pump's sources, switches and enables, its mirror, replica and amplifier, and the bias block."""
    path = device.split(".", 1)[1] if "." in device else device
    return path.startswith(PUMP_PREFIXES)


# THE SENSITIVITY AS A SERIES

def isf_series(phases, values, harmonics=None):
    """Fourier coefficients (a0, [a_h], [b_h]) of values(x) = a0 + sum a_h cos(h x) + b_h sin(h x),
    least squares over the kicks' phases; harmonics defaults to a quarter of the kicks, at most 6."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise IsfError("one value for each phase")
    harmonics = min(6, len(phases) // 4) if harmonics is None else harmonics
    if harmonics < 1 or len(phases) < 2 * harmonics + 2:
        raise IsfError(f"{len(phases)} kicks cannot fit {harmonics} harmonics")
    design = np.column_stack([np.ones_like(phases)] + [np.cos(h * phases) for h in range(1, harmonics + 1)]
                             + [np.sin(h * phases) for h in range(1, harmonics + 1)])
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    return solution[0], solution[1:harmonics + 1], solution[harmonics + 1:]


def isf_at(series, phases):
    """The series at the given phases."""
    a0, cosines, sines = series
    phases = np.asarray(phases, float)
    return a0 + sum(a * np.cos(h * phases) + b * np.sin(h * phases) for h, (a, b) in enumerate(zip(cosines, sines), 1))


def isf_rms(series):
    """(rms over the cycle, mean) of the series."""
    a0, cosines, sines = series
    return math.sqrt(a0 ** 2 + sum(a * a + b * b for a, b in zip(cosines, sines)) / 2), a0


# THE ESTIMATE

# INPUTS THAT NO DECK GIVES, EACH AN ASSUMPTION
# Reference: "Ultra Series Crystal Oscillator Si541 Data Sheet" (Silicon Labs), key features: 125 fs rms
# typical from 12 kHz to 20 MHz, taken as a flat density over that band at 125 MHz.
REFERENCE_JITTER = 125e-15
REFERENCE_BAND = (12e3, 20e6)
# Bang-bang flop: its decision noise is not simulated (the devices are silent in transient); 0.3 ps rms
# a decision is assumed, against the 1 ps of skew it resolves in its bench.
APERTURE = 0.3e-12
# The proportional path's capacitors as the transfer sees them (cells/propath.spice) and the detector's
# reset pulse at tt (doc/pfd.md), the time both pump sources are on in lock.
SAMPLING_CAP = 0.40e-12
HOLD_CAP = 0.20e-12
PULSE_WIDTH = 266e-12
KI = 3
CENTRE = (16, 128)


def reference_level(jitter=REFERENCE_JITTER, band=REFERENCE_BAND, fref=125e6):
    """The flat phase noise (dBc/Hz) that gives the jitter over the band: (2 pi fref sigma)^2 = 2 L (f2 - f1)."""
    return 10 * math.log10((2 * math.pi * fref * jitter) ** 2 / (2 * (band[1] - band[0])))


class Oscillator:
    """The oscillator's sensitivity and device noise at one corner, from one kick run and one .noise run."""

    def __init__(self, folder, temp, vh, frequency, swing):
        folder = Path(folder)
        self.carrier = frequency
        self.q_max = charge_swing(frequency, swing)
        self.charge = KICK_SHARE * self.q_max
        table, kicks = kick_run(folder, temp, *CENTRE, vh, 1 / frequency, self.charge)
        try:
            phases, steps = phase_steps(table["time"], table["v(tankp)"] - table["v(tankn)"], kicks)
            self.kick_phases, self.sensitivity = sensitivity(phases, steps, self.charge)
            self.series = isf_series(self.kick_phases, self.sensitivity)
            points = bias_points(table, kicks[0])
        except edges.MeasurementError as error:
            raise SimulationError(f"isf_kicks at {temp:g} C: {error}") from None
        self.phases = points[0]
        self.white, self.flicker = tank_noise(folder, temp, *CENTRE, vh, points, frequency)
        at_points = isf_at(self.series, self.phases)
        self.a_w, self.a_f = noise.oscillator_sensitivity(at_points, self.white, self.flicker)

    def figures(self):
        """Gamma's rms and mean, the effective Gamma's rms at the largest density, that density, and the 1/f^3 corner."""
        gamma_rms, gamma_mean = isf_rms(self.series)
        total = sum(self.white.values())
        peak = float(np.max(total))
        effective = math.sqrt(sum(self.a_w.values()) / peak) * self.q_max
        corner = sum(self.a_f.values()) / sum(self.a_w.values())
        return {"gamma_rms": gamma_rms * self.q_max, "gamma_mean": gamma_mean * self.q_max, "gamma_eff_rms": effective,
                "noise_peak": peak, "q_max": self.q_max, "corner_hz": corner}

    def groups(self):
        """(A_w, A_f) summed by part of the oscillator."""
        white, flicker = {}, {}
        for device, value in self.a_w.items():
            white[tank_group(device)] = white.get(tank_group(device), 0.0) + value
        for device, value in self.a_f.items():
            flicker[tank_group(device)] = flicker.get(tank_group(device), 0.0) + value
        return white, flicker


class Pump:
    """The pump's output current noise, from one .noise run with both sources on."""

    def __init__(self, folder, temp, vdd, vcm):
        self.current, self.frequencies, self.densities = pump_noise(folder, vdd, vcm, temp)
        self.density = noise.log_interpolator(self.frequencies, self.densities)


def sources(f, loop, oscillator, pump, pump_step, temp):
    """{name: (edge-time density before the loop, transfer)} at the offsets f."""
    fref = loop.fref
    carrier = loop.ratio * fref
    a_w, a_f = sum(oscillator.a_w.values()), sum(oscillator.a_f.values())
    pump_time = noise.pump_charge(f, pump.density, PULSE_WIDTH, fref) / pump.current ** 2
    sampling = noise.sampled_white(f, noise.sampling_variance(SAMPLING_CAP, HOLD_CAP, temp) / pump_step ** 2, fref)
    reference = noise.reference_time(f, [(REFERENCE_BAND[0], reference_level(fref=fref))], fref)
    return {
        "oscillator": (noise.oscillator_time(f, carrier, a_w, a_f), loop.oscillator(f)),
        "reference": (reference, loop.reference(f)),
        "pump": (pump_time, loop.pump(f)),
        "sampling kT/C": (sampling, loop.pump(f)),
        "bang-bang": (noise.sampled_white(f, 1 - 2 / math.pi, fref), loop.bang_bang(f)),
        "flop aperture": (noise.sampled_white(f, APERTURE ** 2, fref), loop.aperture(f)),
        "sigma-delta": (noise.sampled_white(f, 1 / 12, fref), loop.modulator(f)),
    }


def loop_at(params, temp, ratio, sigma, ki=KI):
    """The noise loop with the model's parameters at temp and the bang-bang gain at sigma."""
    from . import model
    fref = params["fref"]
    step = (model.at_temperature(params, "pp_step_pos", temp) + model.at_temperature(params, "pp_step_neg", temp)) / 2
    kvp = model.at_temperature(params, "kvp", temp)
    return noise.Loop(fref=fref, ratio=ratio, k=kvp * step / (fref ** 2 * ratio),
                      pole=model.at_temperature(params, "pp_pole", temp),
                      kf=model.fine_gain(params, temp, ratio * fref), ki=ki, kbb=noise.bang_bang_gain(sigma)), step
