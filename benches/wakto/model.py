"""The loop model in Icarus: its parameter file, runs of its scenarios, and the figures read from their logs."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cpu
from .ngspice import ROOT

NAMES = ("temps", "fref", "vcm", "osc_a", "osc_b", "osc_c", "kvp", "kvp2", "pp_step_pos", "pp_step_neg",
         "pp_offset", "pp_clip", "pp_pole", "bb_offset")
SINGLE = ("fref", "bb_offset")
MODEL_SOURCES = ("loop_parameters", "reference", "oscillator", "divider", "bang_bang", "phase_detector",
                 "proportional_path", "loop_model", "model_bench", "logic_bench")
STATES = ("RESET", "BIAS_WAIT", "VCO_START", "BAND_SEARCH", "FINE_SEARCH", "TRACK", "FAIL")
TRACK = 5
FINE_SPAN = 255
FRACTION_STEPS = 256

# TRANSFER
AMPLITUDES = (1e-12, 3e-12, 10e-12)
# Log-spaced by about 1.25; no point lies near fref over a small integer or half-integer, where the
# bang-bang loop's own limit cycles sit.
MODULATION_HZ = tuple(value * 1e6 for value in (0.203, 0.253, 0.31, 0.39, 0.49, 0.61, 0.76, 0.95, 1.21, 1.49, 1.86,
                                                2.33, 2.87, 3.64, 4.41, 5.57, 7.07, 8.71, 10.3))
SETTLE_CYCLES = 3000
MEASURE_CYCLES = 8192
MEASURE_PERIODS = 4

# RAMP AND CALIBRATION FAILURE
COLD, HOT = -40.0, 125.0
RAMP_SECONDS = 2e-3
LOCK_TIMEOUT = 60000
RAMP_TAIL = 2048
SEARCH_TIMEOUT = 40000
BEYOND_BANDS = 0.2

JOBS = 4
# CPU-time limit of one model run (benches/wakto/cpu.py)
RUN_CPU_MINUTES = 30


class ModelError(RuntimeError):
    """A model run, log or parameter file that gives no usable figure."""


# PARAMETER FILE

def check_params(params):
    """The contract's names, one finite value for fref and bb_offset and three for the rest, rising temps."""
    missing = [name for name in NAMES if name not in params]
    unknown = [name for name in params if name not in NAMES]
    if missing or unknown:
        raise ModelError(f"parameters: missing {missing}, unknown {unknown}")
    for name in NAMES:
        value = params[name]
        if name in SINGLE:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameters: {name} must be one finite number, not {value!r}")
        else:
            try:
                values = [float(item) for item in value]
            except (TypeError, ValueError):
                raise ModelError(f"parameters: {name} must hold three numbers, not {value!r}") from None
            if len(values) != 3 or not all(math.isfinite(item) for item in values):
                raise ModelError(f"parameters: {name} must hold three finite numbers, not {value!r}")
    temps = params["temps"]
    if not temps[0] < temps[1] < temps[2]:
        raise ModelError(f"parameters: temps {list(temps)} do not rise")
    if params["fref"] <= 0:
        raise ModelError("parameters: fref must be positive")


def write_params(path, params, comment=None):
    """Write the model's parameter file, one 'name value [value value]' line a name."""
    check_params(params)
    lines = [f"# {line}" for line in (comment or "").splitlines()]
    for name in NAMES:
        value = params[name]
        values = [value] if name in SINGLE else list(value)
        lines.append(f"{name} " + " ".join(f"{float(item):.10g}" for item in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """The parameter file as a dict, by the rules the model applies to it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ModelError(f"{path} is not a text file") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if name not in NAMES:
            raise ModelError(f"{path} line {number}: unknown name {name}")
        if name in params:
            raise ModelError(f"{path} line {number}: {name} given twice")
        if len(values) != (1 if name in SINGLE else 3):
            raise ModelError(f"{path} line {number}: {name} takes {1 if name in SINGLE else 3} values, not {len(values)}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ModelError(f"{path} line {number}: {' '.join(values)} are not numbers") from None
        params[name] = numbers[0] if name in SINGLE else numbers
    check_params(params)
    return params


def at_temperature(params, name, temp):
    """A three-value parameter interpolated quadratically at temp, as the model does."""
    (t1, t2, t3), (v1, v2, v3) = params["temps"], params[name]
    return (v1 * (temp - t2) * (temp - t3) / ((t1 - t2) * (t1 - t3))
            + v2 * (temp - t1) * (temp - t3) / ((t2 - t1) * (t2 - t3))
            + v3 * (temp - t1) * (temp - t2) / ((t3 - t1) * (t3 - t2)))


def oscillator_hz(params, temp, coarse, fine):
    """f0 at vh = vcm for coarse and fine (fine + dith, may carry a fraction)."""
    inverse_square = (at_temperature(params, "osc_a", temp) + at_temperature(params, "osc_b", temp) * coarse
                      + at_temperature(params, "osc_c", temp) * fine)
    if inverse_square <= 0:
        raise ModelError(f"the oscillator has no frequency at coarse {coarse}, fine {fine}, {temp:g} C")
    return inverse_square ** -0.5


def fine_gain(params, temp, frequency):
    """Hz a fine step at the given frequency: d f / d fine = -osc_c f^3 / 2."""
    return -at_temperature(params, "osc_c", temp) * frequency ** 3 / 2


def preset(params, temp, ratio):
    """(coarse, fine, frac) that put the oscillator on ratio*fref at vh = vcm: the band whose fine middle
    lies nearest, then the fine code with its fraction in 1/256."""
    target = ratio * params["fref"]
    coarse = min(range(32), key=lambda band: abs(oscillator_hz(params, temp, band, 128) - target))
    a, b, c = (at_temperature(params, name, temp) for name in ("osc_a", "osc_b", "osc_c"))
    code = (target ** -2 - a - b * coarse) / c
    steps = round(code * FRACTION_STEPS)
    fine, frac = divmod(steps, FRACTION_STEPS)
    if not 0 <= fine <= 254:
        raise ModelError(f"band {coarse} needs fine code {code:.2f} for {target / 1e9:.4f} GHz at {temp:g} C")
    return coarse, int(fine), int(frac)


# RUNS

def sources():
    """The model's blocks and every controller source (the cosim wrappers are left to -s)."""
    files = [ROOT / "model" / f"{name}.sv" for name in MODEL_SOURCES] + sorted((ROOT / "rtl").glob("*.sv"))
    missing = [str(path) for path in files if not path.is_file()]
    if missing or not (ROOT / "rtl" / "controller.sv").is_file():
        raise ModelError(f"model sources missing: {missing or ['rtl/controller.sv']}")
    return files


def compile_model(folder, top="model_bench"):
    """Build the model around the controller into folder (once a run folder)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top, *map(str, sources())]
    try:
        done = cpu.run(command, cpu.COMPILE_CPU_MINUTES)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH") from None
    except cpu.OverLimit as error:
        raise ModelError(f"iverilog: {error}") from None
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:500]}")
    return target


def simulate(image, params_path, log_path, scenario, ratio, **settings):
    """One run of the scenario bench; returns the parsed log. A fatal, an exit code or a broken log raises."""
    log_path, params_path = Path(log_path).resolve(), Path(params_path).resolve()
    log_path.unlink(missing_ok=True)
    arguments = [f"+params={params_path}", f"+scenario={scenario}", f"+log={log_path}", f"+ratio={ratio}"]
    arguments += [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}" for name, value in settings.items()]
    try:
        done = cpu.run(["vvp", "-n", str(image), *arguments], RUN_CPU_MINUTES, cwd=log_path.parent)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH") from None
    except cpu.OverLimit as error:
        raise ModelError(f"{scenario} run {log_path.name}: {error}") from None
    output = done.stdout + done.stderr
    log_path.with_suffix(".out").write_text(output)
    if done.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"{scenario} run {log_path.name} failed: {output.strip()[-400:]}")
    return read_log(log_path)


@dataclass
class Log:
    scenario: str
    ratio: int
    cycles: np.ndarray                            # cycle, t_ref, shift, error, coarse, fine, dith, vh
    status: list = field(default_factory=list)    # (cycle, state, locked, lol, calfail)
    marks: dict = field(default_factory=dict)     # name: cycle
    blocks: np.ndarray = None                     # cycle, temp, fine_min, fine_max, coarse
    end: int = 0


def read_log(path):
    """A scenario log: its header, cycle, status, mark and block lines, and the end line that closes it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model log {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("scenario "):
        raise ModelError(f"{path} does not begin with a scenario line")
    head = lines[0].split()
    if len(head) != 4 or head[2] != "ratio" or head[3] not in ("31", "32"):
        raise ModelError(f"{path}: a garbled scenario line: {lines[0]!r}")
    cycles, blocks, log = [], [], Log(head[1], int(head[3]), None)
    ended = False
    widths = {"cycle": 8, "status": 5, "mark": 2, "block": 5, "end": 1}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if ended or not words or words[0] not in widths or len(words) != widths[words[0]] + 1:
            raise ModelError(f"{path} line {number}: unexpected {line!r}")
        kind = words[0]
        try:
            if kind == "cycle":
                cycles.append([float(word) for word in words[1:]])
            elif kind == "status":
                log.status.append(tuple(int(word) for word in words[1:]))
            elif kind == "mark":
                log.marks[words[2]] = int(words[1])
            elif kind == "block":
                blocks.append([float(word) for word in words[1:]])
            else:
                log.end = int(words[1])
                ended = True
        except ValueError:
            raise ModelError(f"{path} line {number}: not numbers: {line!r}") from None
    if not ended:
        raise ModelError(f"{path} has no end line: the run stopped early")
    log.cycles = np.array(cycles, float).reshape(-1, 8)
    log.blocks = np.array(blocks, float).reshape(-1, 5)
    if not np.all(np.isfinite(log.cycles)) or not np.all(np.isfinite(log.blocks)):
        raise ModelError(f"{path} holds values that are not finite")
    return log


def parallel(jobs, work):
    """work() results in order, at most JOBS Icarus processes at once."""
    with ThreadPoolExecutor(min(JOBS, max(1, len(jobs)))) as pool:
        return list(pool.map(work, jobs))


# MEASUREMENTS

def phasors(log, modulation_hz):
    """(X, Y, rms error) of one modulated run at the modulation frequency.

    The reference phase x is each edge's displacement and the output phase y is x plus the detector's
    error; each is fitted with a sine, a cosine and a constant over the nominal edge times, and its
    phasor is sine + j cosine. The rms error is taken about its mean."""
    if log.cycles.shape[0] < 16:
        raise ModelError(f"the transfer run holds {log.cycles.shape[0]} cycles")
    times, shift, error = log.cycles[:, 1], log.cycles[:, 2], log.cycles[:, 3]
    angle = 2 * math.pi * modulation_hz * (times - shift)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (x_sin, x_cos, _), *_ = np.linalg.lstsq(basis, shift, rcond=None)
    (y_sin, y_cos, _), *_ = np.linalg.lstsq(basis, shift + error, rcond=None)
    return complex(x_sin, x_cos), complex(y_sin, y_cos), float(np.std(error))


def transfer_point(plus, minus, modulation_hz):
    """(H, rms error) from two runs modulated in opposite phase: H = (Y+ - Y-)/(X+ - X-).

    The sigma-delta's idle tones do not follow the modulation's sign, so the difference drops one
    that happens to sit at the modulation frequency."""
    x_plus, y_plus, rms_plus = phasors(plus, modulation_hz)
    x_minus, y_minus, rms_minus = phasors(minus, modulation_hz)
    reference = x_plus - x_minus
    if abs(reference) < 1e-3 * (abs(x_plus) + abs(x_minus)) or abs(reference) == 0:
        raise ModelError("the two transfer runs do not carry opposite modulation")
    return (y_plus - y_minus) / reference, math.sqrt((rms_plus ** 2 + rms_minus ** 2) / 2)


def bandwidth(frequencies, gains):
    """The -3 dB frequency of |H|: the first fall below -3 dB after the low end, interpolated in log f."""
    frequencies, gains = np.asarray(frequencies, float), np.asarray(gains, float)
    if frequencies.shape != gains.shape or len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise ModelError("bandwidth needs two or more rising frequencies, one gain each")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ModelError("bandwidth: a gain is zero or not finite")
    decibels = 20 * np.log10(gains)
    if decibels[0] < -3:
        raise ModelError(f"|H| is already {decibels[0]:.2f} dB at {frequencies[0]:g} Hz: the sweep starts too high")
    below = np.nonzero(decibels < -3)[0]
    if len(below) == 0:
        raise ModelError(f"|H| stays above -3 dB up to {frequencies[-1]:g} Hz: the sweep ends too low")
    high = below[0]
    low = high - 1
    share = (-3 - decibels[low]) / (decibels[high] - decibels[low])
    return float(10 ** (math.log10(frequencies[low]) + share * (math.log10(frequencies[high]) - math.log10(frequencies[low]))))


def peaking(gains):
    """Largest 20 log10 |H| above 0 dB (0 where |H| never exceeds 1)."""
    gains = np.asarray(gains, float)
    if gains.size == 0 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ModelError("peaking needs finite gains above zero")
    return max(0.0, float(20 * np.log10(gains.max())))


def lol_raised(log, start=None):
    """Losses of lock from cycle start on: rises of STATUS.lol, or returns from TRACK to BAND_SEARCH where
    there are more (the flag is sticky, so a second loss shows only as a return to the search)."""
    start = log.marks.get("ramp", log.marks.get("ramp_unlocked", 0)) if start is None else start
    rises, returns, previous_lol, previous_state = 0, 0, 0, None
    for cycle, state, _, lol, _ in log.status:
        if cycle >= start:
            rises += int(bool(lol) and not previous_lol)
            returns += int(previous_state == TRACK and state == STATES.index("BAND_SEARCH"))
        previous_lol, previous_state = lol, state
    return max(rises, returns)


def locked_at(log):
    """First cycle with STATUS.locked set, or None."""
    return next((cycle for cycle, _, locked, _, _ in log.status if locked), None)


def calfail_flag(log):
    """1 when STATUS.calfail was seen set, else 0."""
    return int(any(calfail for *_, calfail in log.status))


def ramp_extremes(blocks):
    """(lowest, highest) fine code over the ramp's blocks, as % of the fine span."""
    blocks = np.asarray(blocks, float)
    if blocks.ndim != 2 or blocks.shape[0] == 0 or blocks.shape[1] != 5:
        raise ModelError("the ramp log holds no blocks")
    low, high = blocks[:, 2].min(), blocks[:, 3].max()
    if not 0 <= low <= high <= FINE_SPAN:
        raise ModelError(f"fine codes {low:g}..{high:g} lie outside 0..{FINE_SPAN}")
    return 100 * low / FINE_SPAN, 100 * high / FINE_SPAN


def model_error_pct(a, b, step):
    """Largest |a - b| over the cycles both responses hold, as % of the step."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    common = min(len(a), len(b))
    if a.ndim != 1 or b.ndim != 1 or common == 0:
        raise ModelError("model_error_pct needs two one-dimensional responses")
    if not step or not math.isfinite(step):
        raise ModelError("model_error_pct needs a finite step other than zero")
    difference = a[:common] - b[:common]
    if not np.all(np.isfinite(difference)):
        raise ModelError("a response holds values that are not finite")
    return float(100 * np.max(np.abs(difference)) / abs(step))


# SCENARIOS

def measure_cycles(modulation_hz, fref):
    return max(MEASURE_CYCLES, math.ceil(MEASURE_PERIODS * fref / modulation_hz))


def transfer(folder, image, params_path, params, ratio, temp, amplitude, frequencies=MODULATION_HZ, ki=3):
    """[(fm, |H|, rms error)] of runs from the preset codes with the reference modulated at amplitude,
    each frequency run twice in opposite phase."""
    coarse, fine, frac = preset(params, temp, ratio)

    def one(job):
        modulation_hz, sign = job
        name = f"transfer{ratio}_{amplitude * 1e12:g}ps_{modulation_hz / 1e6:g}MHz_{'plus' if sign > 0 else 'minus'}.log"
        return simulate(image, params_path, Path(folder) / name, "transfer", ratio, temp=float(temp),
                        amplitude=float(sign * amplitude), fm=float(modulation_hz), ki=ki, coarse=coarse, fine=fine,
                        frac=frac, settle=SETTLE_CYCLES, measure=measure_cycles(modulation_hz, params["fref"]))

    logs = parallel([(modulation_hz, sign) for modulation_hz in frequencies for sign in (1, -1)], one)
    points = []
    for index, modulation_hz in enumerate(frequencies):
        gain, rms = transfer_point(logs[2 * index], logs[2 * index + 1], modulation_hz)
        points.append((modulation_hz, abs(gain), rms))
    return points


def transfer_figures(points):
    """bw (Hz), peaking (dB) and the pooled rms error (s) of one amplitude's sweep."""
    frequencies, gains, rms = (np.array(column, float) for column in zip(*sorted(points)))
    return bandwidth(frequencies, gains), peaking(gains), float(np.sqrt(np.mean(rms ** 2)))


def ramp(folder, image, params_path, ratio, start, end, ki=3, name=None):
    """Band search at start, then a linear ramp to end over RAMP_SECONDS: (log, lol raised, fine min %, max %)."""
    name = name or f"ramp{ratio}_{start:g}_{end:g}"
    log = simulate(image, params_path, Path(folder) / f"{name}.log", "ramp", ratio, temp_start=float(start),
                   temp_end=float(end), ramp_time=RAMP_SECONDS, ki=ki, lock_timeout=LOCK_TIMEOUT, tail=RAMP_TAIL)
    if "ramp" not in log.marks and "ramp_unlocked" not in log.marks:
        raise ModelError(f"{name}: the ramp never started")
    raised = lol_raised(log)
    # A loop that never locked before the ramp counts as one flag raised.
    if "ramp_unlocked" in log.marks:
        raised += 1
    low, high = ramp_extremes(log.blocks)
    return log, raised, low, high


def calibration_failure(folder, image, params_path, params, ratio, temp, above=True):
    """STATUS.calfail (1 or 0) with a reference BEYOND_BANDS above the top band (or below the bottom one)."""
    if above:
        edge = oscillator_hz(params, temp, 31, 256) * (1 + BEYOND_BANDS)
    else:
        edge = oscillator_hz(params, temp, 0, 0) * (1 - BEYOND_BANDS)
    scale = edge / (ratio * params["fref"])
    log = simulate(image, params_path, Path(folder) / f"calfail{ratio}_{'above' if above else 'below'}.log",
                   "calfail", ratio, temp=float(temp), ref_scale=float(scale), timeout=SEARCH_TIMEOUT)
    return calfail_flag(log)


def step(folder, image, params_path, params, ratio, temp, error, cycles, codes=None, ki=3, acq=0, name=None):
    """Per-cycle phase error (s) from tracking started at the preset codes with error planted on the first
    feedback edge; codes = (coarse, fine, frac) or those of preset()."""
    coarse, fine, frac = codes or preset(params, temp, ratio)
    name = name or f"step{ratio}"
    log = simulate(image, params_path, Path(folder) / f"{name}.log", "step", ratio, temp=float(temp),
                   error=float(error), cycles=int(cycles), coarse=coarse, fine=fine, frac=frac, ki=ki, acq=acq)
    if log.cycles.shape[0] != cycles:
        raise ModelError(f"{name}: {log.cycles.shape[0]} cycles logged, {cycles} asked")
    return log.cycles[:, 3]
