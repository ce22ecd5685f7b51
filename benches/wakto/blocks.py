"""The loop model's parameters, measured on the schematic leaf cells at the corner and at three temperatures."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import edges, tank
from .ngspice import SimulationError, read_table, run, run_converging

REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
COLD, MIDDLE, HOT = -40.0, 27.0, 125.0
# Six at once: the six proportional-path decks, the longest, start together.
PROCESSES = 6

# OSCILLATOR POINTS
# The corners of the code plane, its middle and one point between; the middle also gives Kvp.
CENTRE = (16, 128)
OSC_POINTS = (CENTRE, (0, 0), (0, 255), (31, 0), (31, 255), (8, 192))
OSC_CYCLES = 16
VH_STEP = 0.1
# The worst points are the corners of the code plane (a coarse-fine cross term of about 2..4 MHz);
# the loop works near the middle.
RESIDUAL_LIMIT = 5e6

# PROPORTIONAL PATH CASES
# One error a case, each followed by zero-error cycles; every cycle from the third on carries the
# detector's pulses, as in lock. The small errors give the slopes, the pole and the offset, the large
# ones (a deck of their own, run beside it) the clip.
SMALL_ERRORS = (50e-12, -50e-12, 100e-12, -100e-12)
LARGE_ERRORS = (300e-12, -300e-12, 1e-9, -1e-9, 1.5e-9, -1.5e-9, 2e-9, -2e-9)
# The vcm node settles within about four cycles from the start of switching (by 2 mV at the slow
# corner and 125 C), and vh then moves by under 0.1 mV a cycle: the fit starts with the last of the
# first zero-error cycles.
SMALL_FIRST, SMALL_FILL = 8, 2
LARGE_FIRST, LARGE_FILL = 2, 1
SMALL_LIMIT = 0.15e-9
# The zero-error deck of a bench that needs only vh's rest: five pairs of cycles, of which the last
# three give the settling's ratio.
REST_CYCLES = 10
REST_SETTLED = 0.05e-3
REST_RATIO = 0.95
FIRST_EDGE = 0.95e-9
# The reference source's edges and high time; the feedback source copies them.
SOURCE_EDGE = 100e-12
SOURCE_HIGH = 3.9e-9
# A tri-state detector gives one up and one dn pulse a cycle while |error| stays well inside the
# period less its reset; 2 ns, a quarter period, keeps each cycle's pulses between its own
# reading windows (one rise and one fall of each output within half a period of its reference edge).
MAX_ERROR = 2e-9
ENABLE_AT = 12e-9
# Node shunts tried in turn while only the operating point fails: with the switch wells on vcm some
# mismatch draws converge at one shunt and not at another (doc/notes/propath-well-operating-point.md).
PROPATH_SHUNTS = (1e10, 3e9, 1e9)
MAX_STEP = 10e-12
STILL_STEP = 50e-12
# vh carries the varactor's ripple at twice the tank frequency: it is read as its mean over two
# tank periods that end 0.25 ns before the reference edge, while the hold node is isolated.
READ_AT = 0.5e-9
READ_WINDOW = 0.5e-9
TANK_CM = 0.65

# BANG-BANG AND INTEGRAL PATH, FOR THE DERIVED FIGURES
FINE_LSB_SHARE = 1 / 8192
KBB_SIGMA = 0.47e-12

NAMES = ("temps", "fref", "vcm", "osc_a", "osc_b", "osc_c", "kvp", "kvp2", "pp_step_pos", "pp_step_neg",
         "pp_offset", "pp_clip", "pp_pole", "bb_offset")


def temperatures(corner_temp):
    """(-40, corner temp, 125); 27 in the middle where the corner sits at an end of the range."""
    try:
        corner_temp = float(corner_temp)
    except (TypeError, ValueError):
        raise ValueError(f"the corner temperature {corner_temp!r} is not a number") from None
    if not COLD <= corner_temp <= HOT:
        raise ValueError(f"the corner temperature {corner_temp:g} C lies outside {COLD:g}..{HOT:g} C")
    return (COLD, MIDDLE if corner_temp in (COLD, HOT) else corner_temp, HOT)


def at_temperature(temp, body):
    """A deck body run at temp: this .temp follows the signoff header's and replaces it."""
    return f".temp {temp:g}\n{body}"


def folder_for(folder, temp):
    return Path(folder) / f"blocks{temp:g}C"


# VCM LEVEL

def vcm_body():
    """The bias block with its two loads: vcm, where vh rests while the proportional path is off."""
    return f"""
.include "{tank.stdcells()}"
vsup vdd 0 {{vdd}}
xen en vdd 0 sg13g2_tiehi
xbias en ibias_cp ibias_vco vcm vdd 0 bias
xcpload ibias_cp ibias_cp 0 0 sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.nodeset v(vcm)={{0.5*vdd}}
.control
op
let vcm_level = v(vcm)
print vcm_level
.endc
"""


def vcm_level(folder, temp):
    log = run(folder, "vcm", at_temperature(temp, vcm_body()))
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "vcm_level" and words[1] == "=":
            level = float(words[2])
            if not 0.3 < level < 0.9:
                raise SimulationError(f"the bias block's vcm is {level} V at {temp:g} C; see {folder}/vcm.log")
            return level
    raise SimulationError(f"no vcm_level in {folder}/vcm.log")


# OSCILLATOR

def oscillator_run(folder, temp, coarse, fine, vh, tag=""):
    """(frequency, differential swing) of the tank deck at one code and vh, 16 cycles from a kick."""
    name = f"osc_c{coarse}_f{fine}{tag}"
    data = f"{name}.txt"
    # As in the tank bench, a deck whose operating point fails from the tank's start levels is run
    # again with a node shunt (tank.SHUNTS, none first).
    run_converging(folder, name, lambda shunt: at_temperature(temp, tank.deck(coarse, fine, 0, vh, OSC_CYCLES, data, shunt)),
                   tank.SHUNTS, levels=("vco",))
    table = read_table(Path(folder) / data)
    try:
        return tank.oscillation(table), tank.swing(table)
    except edges.MeasurementError as error:
        raise SimulationError(f"{name} at {temp:g} C: no oscillation ({error})") from None


def fit_oscillator(codes, frequencies):
    """Least-squares fit of 1/f^2 = a + b*coarse + c*fine, weighted so that the residuals are in Hz.

    Returns (a, b, c, worst residual in Hz). A higher code must give a higher frequency."""
    codes = np.asarray(codes, float)
    frequencies = np.asarray(frequencies, float)
    if codes.ndim != 2 or codes.shape[1] != 2 or frequencies.shape != (len(codes),):
        raise ValueError("give one (coarse, fine) pair for each frequency")
    if len(codes) < 4:
        raise ValueError(f"{len(codes)} points cannot fit three terms and judge the fit")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("every frequency must be finite and positive")
    design = np.column_stack([np.ones(len(codes)), codes])
    if np.linalg.matrix_rank(design) < 3:
        raise ValueError("the points do not span both banks")
    # d(1/f^2) = -2 df / f^3: weighting each row by f^3/2 makes the residuals frequency errors.
    weight = frequencies ** 3 / 2
    solution, *_ = np.linalg.lstsq(design * weight[:, None], frequencies ** -2.0 * weight, rcond=None)
    a, b, c = solution
    if b >= 0 or c >= 0:
        raise ValueError(f"the fit has a code that lowers the frequency (osc_b {b:.3g}, osc_c {c:.3g}); code sense is broken")
    model = design @ solution
    if np.any(model <= 0):
        raise ValueError("the fit gives no frequency at a measured point")
    worst = float(np.max(np.abs(model ** -0.5 - frequencies)))
    return float(a), float(b), float(c), worst


def oscillator_terms(frequencies, temp):
    """The fit at OSC_POINTS, judged: a residual past RESIDUAL_LIMIT or a broken code sense raises."""
    try:
        fitted = fit_oscillator(OSC_POINTS, frequencies)
    except ValueError as error:
        raise SimulationError(f"the oscillator at {temp:g} C: {error}") from None
    print(f"* oscillator at {temp:g} C: 1/f^2 fit misses a point by {fitted[3] / 1e6:.2f} MHz at worst", flush=True)
    if fitted[3] > RESIDUAL_LIMIT:
        raise SimulationError(f"1/f^2 linear in the codes misses a point by {fitted[3] / 1e6:.2f} MHz at {temp:g} C "
                              f"(limit {RESIDUAL_LIMIT / 1e6:g} MHz): the model's oscillator needs another form")
    return fitted


def varactor_gains(low, middle, high, step=VH_STEP):
    """(kvp, kvp2) from the frequency at vcm - step, vcm and vcm + step."""
    kvp = (high - low) / (2 * step)
    if not kvp > 0:
        raise ValueError(f"a higher vh lowers the frequency ({low:.6g}, {middle:.6g}, {high:.6g} Hz)")
    return kvp, (high + low - 2 * middle) / (2 * step ** 2)


# PROPORTIONAL PATH

def cycle_errors(errors, first, fill):
    """Planted error of every cycle from the third: zero-error cycles first, then each case and its fill."""
    planted = [0.0] * first
    for error in errors:
        planted += [error] + [0.0] * fill
    return planted + [0.0]


def feedback_lines(planted, vdd_name="{vdd}"):
    """PWL points of the feedback source: the reference source's pulses, each rising edge moved by its
    cycle's planted error (later = positive, as the loop counts fb - ref). The first two cycles, before
    the path is enabled, and the last carry no error."""
    points = ["0 0"]
    for index, error in enumerate([0.0, 0.0] + list(planted)):
        start = FIRST_EDGE + index * PERIOD + error
        fall = start + SOURCE_EDGE + SOURCE_HIGH
        points += [f"{start:.5e} 0", f"{start + SOURCE_EDGE:.5e} {vdd_name}", f"{fall:.5e} {vdd_name}",
                   f"{fall + SOURCE_EDGE:.5e} 0"]
    return " ".join(points)


def propath_body(planted, swing, data, shunt=PROPATH_SHUNTS[0]):
    """Deck body: reference and feedback buffers, bias, the detector, propath and the varactor on vh.

    swing None holds the varactor's gates at their bias with no tank swing, as the settling deck
    does; the deck then takes the settling deck's 50 ps maximum step."""
    if swing is not None and not 0.1 < swing < 2.0:
        raise ValueError(f"a differential tank swing of {swing} V is not an oscillating tank")
    if any(abs(error) > MAX_ERROR for error in planted):
        raise ValueError(f"a planted error beyond {MAX_ERROR * 1e9:g} ns does not give one detector pulse a cycle")
    fb = feedback_lines(planted)
    stop = FIRST_EDGE + (len(planted) + 2) * PERIOD
    tank_hz = 32 * REFERENCE_HZ
    if swing is None:
        tank_lines = (f"* The tank's nodes held at its common mode: no swing on the gates, as in the settling deck.\n"
                      f"vtankp tankp 0 {TANK_CM}\nvtankn tankn 0 {TANK_CM}")
    else:
        tank_lines = ("* Two sine sources at the swing measured at this corner and temperature stand for the tank: the\n"
                      "* varactor's charge, and its ripple at twice the tank frequency, follow the swing.\n"
                      f"vtankp tankp 0 sin({TANK_CM} {swing / 2:.4f} {tank_hz:.4g})\n"
                      f"vtankn tankn 0 sin({TANK_CM} {-swing / 2:.4f} {tank_hz:.4g})")
    return f"""
.include "{tank.stdcells()}"
* A shunt on every node lets the operating point converge at the slow corner and -40 C: 10 Gohm, and
* 3 or 1 Gohm for a mismatch draw that finds no operating point at 10 Gohm.
.options method=trap rshunt={shunt:g}
* With the switch wells on vcm, some mismatch draws find no operating point without a hint on vcm
* and on the nodes that the switches join to it.
.nodeset v(vcm)={{0.5*vdd}} v(vh)={{0.5*vdd}} v(xprop.xha.cst)={{0.5*vdd}} v(xprop.xha.csb)={{0.5*vdd}} v(xprop.xhb.cst)={{0.5*vdd}} v(xprop.xhb.csb)={{0.5*vdd}}

* SUPPLY AND ENABLES
* en rises at 12 ns, so vh starts from vcm.
vsup vdd 0 {{vdd}}
ven ensrc 0 {{vdd}}
xenbias enbias ensrc vdd 0 sg13g2_buf_1
venp enpsrc 0 pulse(0 {{vdd}} {ENABLE_AT:.4g} 100p 100p 1 2)
xenp enp enpsrc vdd 0 sg13g2_buf_1

* BIAS WITH THE OSCILLATOR'S TAIL DIODE
xbias enbias ibcp ibvco vcm vdd 0 bias
xvcoload ibvco ibvco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* REFERENCE: 125 MHz, 100 ps edges, 50 ohm source into the pad
vref refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} 100p 100p 3.9n 8n)
rref refsrc ref_in 50
cpad ref_in 0 5f
xrefbuf ref_in ref vdd 0 refbuf

* REF LOADS: DETECTOR, FLOP AND CONTROLLER INPUTS
xl1 rl1 ref vdd 0 sg13g2_inv_2
xl2 rl2 ref vdd 0 sg13g2_inv_2
xl3 rl3 ref vdd 0 sg13g2_inv_2
xl4 rl4 ref vdd 0 sg13g2_inv_2
cwref ref 0 30f  $ wire estimate

* FEEDBACK: the reference's pulses with each cycle's planted error, through a buffer of its own
* loaded as ref is; it misses only propath's ref input, so it reaches the detector a little early,
* which the reading at the detector's inputs takes in.
vfb fbsrc 0 pwl({fb})
rfb fbsrc fb_in 50
cfbpad fb_in 0 5f
xfbbuf fb_in fb vdd 0 refbuf
xf1 fl1 fb vdd 0 sg13g2_inv_2
xf2 fl2 fb vdd 0 sg13g2_inv_2
xf3 fl3 fb vdd 0 sg13g2_inv_2
xf4 fl4 fb vdd 0 sg13g2_inv_2
cwfb fb 0 30f  $ wire estimate

* DETECTOR
* The pump sees the detector's own pulses: its up-dn skew at zero input error lands in the offset.
xpfd ref fb up upb dn dnb vdd 0 pfd

* PROPORTIONAL PATH
xprop up upb dn dnb ref enp vcm vh ibcp vdd 0 propath

* VARACTOR ON THE HOLD NODE, BIASED AND COUPLED AS IN THE VCO LEVEL
xpvar vh varp varn 0 pvar
xccp tankp varp cap_cmim w=14u l=14u
xccn tankn varn cap_cmim w=14u l=14u
xrbp varp vb 0 rhigh w=0.5u l=7u
xrbn varn vb 0 rhigh w=0.5u l=7u
xrb1 vdd vb 0 rhigh w=0.5u l=6.8u
xrb2 vb 0 0 rhigh w=0.5u l=47u
xcb vb 0 cap_cmim w=8u l=8u
cvp varp 0 2f  $ wire estimate
cvn varn 0 2f  $ wire estimate
{tank_lines}

.tran 5p {stop:.5e} 0 {MAX_STEP if swing is not None else STILL_STEP:.3g}
.save v(vh) v(vcm) v(ref) v(fb) v(up) v(dn)
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(vh) v(vcm) v(ref) v(fb) v(up) v(dn)
.endc
"""


def cycle_readings(table, count, vdd, vcm):
    """For each pulsed cycle: the error fb - ref at the detector's inputs (rising crossings of vdd/2),
    and the means of vh - vcm and of the vcm node - vcm before the next reference edge, vcm being the
    bias block's level at rest. Each cycle must give one up and one dn pulse.

    The error is read at the detector's inputs, as the loop counts it, so that the detector's own up-dn
    skew lands in the zero-error step. vh is read from the fixed level, as the oscillator sees it: the
    vcm node takes part of each reset's charge and returns it over several cycles, which adds to the
    hold node's memory."""
    time = table["time"]
    reference_edges = edges.crossings(time, table["v(ref)"], vdd / 2)
    feedback_edges = edges.crossings(time, table["v(fb)"], vdd / 2)
    pulses = {name: (edges.crossings(time, table[name], vdd / 2), edges.crossings(time, table[name], vdd / 2, rising=False))
              for name in ("v(up)", "v(dn)")}
    errors, levels, nodes = [], [], []
    for index in range(count):
        source = FIRST_EDGE + (index + 2) * PERIOD
        low, high = source - PERIOD / 2, source + PERIOD / 2
        reference = reference_edges[(reference_edges > low) & (reference_edges < high)]
        feedback = feedback_edges[(feedback_edges > low) & (feedback_edges < high)]
        if len(reference) != 1 or len(feedback) != 1:
            raise edges.MeasurementError(f"ref and fb have {len(reference)} and {len(feedback)} rising edges in the cycle "
                                         f"of the edge at {source * 1e9:.2f} ns, not one each")
        for name, (rising, falling) in pulses.items():
            rise = rising[(rising > low) & (rising < high)]
            fall = falling[(falling > low) & (falling < high)]
            if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
                raise edges.MeasurementError(f"{name} has no single pulse in the cycle of the edge at {source * 1e9:.2f} ns")
        errors.append(feedback[0] - reference[0])
        read = source + PERIOD - READ_AT
        window = np.linspace(read - READ_WINDOW / 2, read + READ_WINDOW / 2, 200, endpoint=False)
        if window[-1] > time[-1]:
            raise edges.MeasurementError(f"the run ends before the read at {read * 1e9:.2f} ns")
        levels.append(float(np.mean(np.interp(window, time, table["v(vh)"]))) - vcm)
        nodes.append(float(np.mean(np.interp(window, time, table["v(vcm)"]))) - vcm)
    return np.array(errors), np.array(levels), np.array(nodes)


def fit_propath(errors, levels, small=SMALL_LIMIT):
    """Hold pole, zero-error step and the two slopes from per-cycle readings.

    levels[n] = pole*levels[n-1] + offset + slope_pos*max(e, 0) + slope_neg*min(e, 0) over the
    cycles with |e| <= small (the model's vh equation with vh read from vcm).
    Returns (pole, offset, slope_pos, slope_neg, rms residual)."""
    errors, levels = np.asarray(errors, float), np.asarray(levels, float)
    if errors.shape != levels.shape or errors.ndim != 1 or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(levels)):
        raise ValueError("give one finite error and one finite level a cycle")
    if np.any(np.abs(errors) > small):
        raise ValueError(f"an error of {np.max(np.abs(errors)) * 1e12:.0f} ps lies beyond the small errors")
    used = np.arange(1, len(errors))
    positive, negative = errors[used] > small / 10, errors[used] < -small / 10
    if positive.sum() < 2 or negative.sum() < 2 or len(used) < 8:
        raise ValueError("need two small errors or more of each sign among eight cycles")
    design = np.column_stack([levels[used - 1], np.ones(len(used)), np.maximum(errors[used], 0), np.minimum(errors[used], 0)])
    solution, *_ = np.linalg.lstsq(design, levels[used], rcond=None)
    pole, offset, slope_pos, slope_neg = (float(value) for value in solution)
    if slope_pos <= 0 or slope_neg <= 0:
        raise ValueError(f"a step goes against its error (slopes {slope_pos:.3g} and {slope_neg:.3g} V/s)")
    if not 0 <= pole < 1:
        raise ValueError(f"the hold node keeps {pole:.3f} of its error a cycle: no pole inside the unit circle")
    residual = float(np.sqrt(np.mean((design @ solution - levels[used]) ** 2)))
    return pole, offset, slope_pos, slope_neg, residual


def steps(errors, levels, pole):
    """The step of each cycle, levels[n] - pole*levels[n-1], from the second cycle on."""
    errors, levels = np.asarray(errors, float), np.asarray(levels, float)
    return errors[1:], levels[1:] - pole * levels[:-1]


def clip(errors, stepped, offset, slope_pos, slope_neg, small=SMALL_LIMIT):
    """(clip for e > 0, clip for e < 0): the largest step beyond the small errors over its slope."""
    errors, stepped = np.asarray(errors, float), np.asarray(stepped, float)
    clips = []
    for sign, slope in ((1, slope_pos), (-1, slope_neg)):
        large = sign * errors > small
        if not large.any():
            raise ValueError(f"no large error with sign {sign:+d}")
        clips.append(float(np.max(sign * (stepped[large] - offset)) / slope))
    return tuple(clips)


def propath_run(folder, temp, vdd, vcm, swing, large):
    """Run the small-error or the large-error deck at temp; returns its per-cycle errors and levels."""
    name = "propath_large" if large else "propath_small"
    planted = cycle_errors(*((LARGE_ERRORS, LARGE_FIRST, LARGE_FILL) if large else (SMALL_ERRORS, SMALL_FIRST, SMALL_FILL)))
    run_converging(folder, name, lambda shunt: at_temperature(temp, propath_body(planted, swing, f"{name}.txt", shunt)),
                   PROPATH_SHUNTS, 60)
    try:
        return cycle_readings(read_table(Path(folder) / f"{name}.txt"), len(planted), vdd, vcm)
    except edges.MeasurementError as error:
        raise SimulationError(f"{name} at {temp:g} C: {error}") from None


def settled_level(levels, largest_ratio=REST_RATIO):
    """The level that a geometric settling reaches, from its last three readings.

    A run whose last step is under REST_SETTLED is taken as settled; otherwise the last two steps must
    shrink by the same ratio (at most largest_ratio), and the rest of the series is added."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("the settling needs three finite levels or more")
    first, second = np.diff(levels[-3:])
    if abs(second) < REST_SETTLED:
        return float(levels[-1])
    ratio = second / first if first != 0 else np.inf
    if not 0 < ratio <= largest_ratio:
        raise ValueError(f"the level moved by {first * 1e3:+.3f} and then {second * 1e3:+.3f} mV: no geometric settling")
    return float(levels[-1] + second * ratio / (1 - ratio))


def pair_means(levels):
    """Means of whole pairs of readings, counted back from the last: the two sampling halves take turns,
    so a mismatch between them makes the readings alternate about the level that the loop sees."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or len(levels) < 2:
        raise ValueError("pairs need two readings or more")
    whole = len(levels) - len(levels) % 2
    return levels[len(levels) - whole:].reshape(-1, 2).mean(axis=1)


def propath_rest(folder, temp, vdd, vcm, cycles=REST_CYCLES):
    """Where vh rests from vcm at zero error (V), from a deck of zero-error cycles with the varactor's
    gates held at their bias, as in the settling deck: the vcm node's settling under the switches'
    load carries vh with it, so the last pairs of readings are extrapolated."""
    run_converging(folder, "propath_rest", lambda shunt: at_temperature(temp, propath_body([0.0] * cycles, None, "propath_rest.txt", shunt)),
                   PROPATH_SHUNTS, 60)
    try:
        _, levels, _ = cycle_readings(read_table(Path(folder) / "propath_rest.txt"), cycles, vdd, vcm)
        return settled_level(pair_means(levels))
    except (edges.MeasurementError, ValueError) as error:
        raise SimulationError(f"propath_rest at {temp:g} C: {error}") from None


def propath_figures(small, large, temp=None):
    """pp_step_pos, pp_step_neg, pp_offset, pp_clip and pp_pole from both decks' readings, and beside
    them the clip of each sign, the fit's residual and the large errors' steps."""
    where = "" if temp is None else f" at {temp:g} C"
    try:
        pole, offset, slope_pos, slope_neg, residual = fit_propath(*(readings[SMALL_FIRST - 1:] for readings in small[:2]))
        error_steps, stepped = steps(*large[:2], pole)
        clip_pos, clip_neg = clip(error_steps, stepped, offset, slope_pos, slope_neg)
    except ValueError as error:
        raise SimulationError(f"the proportional path{where}: {error}") from None
    chosen = np.abs(error_steps) > SMALL_LIMIT
    return {
        "pp_step_pos": slope_pos, "pp_step_neg": slope_neg, "pp_offset": offset, "pp_pole": pole,
        "pp_clip": min(clip_pos, clip_neg), "clip_pos": clip_pos, "clip_neg": clip_neg, "residual": residual,
        "node_drift": float(np.ptp(small[2][SMALL_FIRST - 1:])) if len(small) > 2 else 0.0,
        "large": list(zip(error_steps[chosen].tolist(), stepped[chosen].tolist())),
    }


def propath(folder, temp, vdd, vcm, swing, processes=2):
    """The proportional path's parameters at one temperature, its two decks side by side."""
    folder = Path(folder)
    with ThreadPoolExecutor(min(processes, 2)) as pool:
        small, large = pool.map(lambda large: propath_run(folder, temp, vdd, vcm, swing, large), (False, True))
    return propath_figures(small, large, temp)


def propath_at(folder, temp, vdd):
    """The proportional path's parameters at one temperature with the level and swing measured first."""
    folder = folder_for(folder, temp)
    vcm = vcm_level(folder, temp)
    _, swing = oscillator_run(folder, temp, *CENTRE, vcm)
    return propath(folder, temp, vdd, vcm, swing)


# ONE CORNER

def runs(pool, folders, temps, vdd):
    """Every deck of one corner on the pool: (vcm, centre runs, proportional path, oscillator points, varactor runs)."""
    vcm = dict(zip(temps, pool.map(lambda temp: vcm_level(folders[temp], temp), temps)))
    centre = dict(zip(temps, pool.map(lambda temp: oscillator_run(folders[temp], temp, *CENTRE, vcm[temp]), temps)))
    # The proportional-path decks are the longest: they go first.
    paths = {(temp, large): pool.submit(propath_run, folders[temp], temp, vdd, vcm[temp], centre[temp][1], large)
             for temp in temps for large in (False, True)}
    points = {(temp, point): pool.submit(oscillator_run, folders[temp], temp, *point, vcm[temp])
              for temp in temps for point in OSC_POINTS[1:]}
    varactor = {(temp, sign): pool.submit(oscillator_run, folders[temp], temp, *CENTRE, vcm[temp] + sign * VH_STEP,
                                          "_vhi" if sign > 0 else "_vlo")
                for temp in temps for sign in (1, -1)}
    paths = {temp: propath_figures(paths[temp, False].result(), paths[temp, True].result(), temp) for temp in temps}
    points = {key: job.result()[0] for key, job in points.items()}
    varactor = {key: job.result()[0] for key, job in varactor.items()}
    return vcm, centre, paths, points, varactor


def measure(folder, corner_temp, vdd=None, processes=PROCESSES):
    """The loop model's parameters at (-40, corner temp, 125), with .derived and .measured holding the
    figures for printing."""
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise SimulationError("no supply given and SIGNOFF_VDD is not set: run through signoff") from None
    temps = temperatures(corner_temp)
    folders = {temp: folder_for(folder, temp) for temp in temps}
    with ThreadPoolExecutor(processes) as pool:
        try:
            vcm, centre, paths, points, varactor = runs(pool, folders, temps, vdd)
        except BaseException:
            # A failed deck stops the measurement: the decks still queued are dropped.
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    params = Parameters({"temps": list(temps), "fref": REFERENCE_HZ, "vcm": [vcm[temp] for temp in temps]})
    fits, gains = [], []
    for temp in temps:
        frequencies = [centre[temp][0]] + [points[temp, point] for point in OSC_POINTS[1:]]
        fits.append(oscillator_terms(frequencies, temp))
        try:
            gains.append(varactor_gains(varactor[temp, -1], centre[temp][0], varactor[temp, 1]))
        except ValueError as error:
            raise SimulationError(f"the oscillator at {temp:g} C: {error}") from None
    for index, name in enumerate(("osc_a", "osc_b", "osc_c")):
        params[name] = [fitted[index] for fitted in fits]
    params["kvp"] = [gain[0] for gain in gains]
    params["kvp2"] = [gain[1] for gain in gains]
    for name in ("pp_step_pos", "pp_step_neg", "pp_offset", "pp_clip", "pp_pole"):
        params[name] = [paths[temp][name] for temp in temps]
    # The spe bench judges the detector-flop balance; the model takes the flop's threshold at the pfd zero.
    params["bb_offset"] = 0.0
    check(params)
    params.derived = derived(params)
    params.measured = {
        "residual_hz": [fitted[3] for fitted in fits],
        "frequencies_hz": [[centre[temp][0]] + [points[temp, point] for point in OSC_POINTS[1:]] for temp in temps],
        "swing_v": [centre[temp][1] for temp in temps],
        "clip_pos": [paths[temp]["clip_pos"] for temp in temps],
        "clip_neg": [paths[temp]["clip_neg"] for temp in temps],
        "pp_residual_v": [paths[temp]["residual"] for temp in temps],
        "vcm_node_range_v": [paths[temp]["node_drift"] for temp in temps],
        "pp_large": [paths[temp]["large"] for temp in temps],
    }
    return params


class Parameters(dict):
    """The contract's names and values; .derived and .measured carry the figures for printing only."""

    derived = None
    measured = None


def check(params):
    """A parameter dict with every contract name, three values where temperature matters."""
    missing = [name for name in NAMES if name not in params]
    unknown = [name for name in params if name not in NAMES]
    if missing or unknown:
        raise ValueError(f"parameters missing {missing}, unknown {unknown}")
    for name in NAMES:
        value = params[name]
        if name in ("fref", "bb_offset"):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be one finite number, not {value!r}")
        elif len(value) != 3 or not all(math.isfinite(item) for item in value):
            raise ValueError(f"{name} must hold three finite values, not {value!r}")
    if not params["temps"][0] < params["temps"][1] < params["temps"][2]:
        raise ValueError(f"temps {params['temps']} are not three rising temperatures")


def frequency(params, index, coarse, fine):
    """The fitted oscillator at vh = vcm (Hz)."""
    inverse_square = params["osc_a"][index] + params["osc_b"][index] * coarse + params["osc_c"][index] * fine
    if inverse_square <= 0:
        raise ValueError(f"the fit gives no frequency at coarse {coarse}, fine {fine}")
    return inverse_square ** -0.5


def derived(params, ratio=32, ki=3, sigma=KBB_SIGMA):
    """Figures for printing at each temperature: Kf at ratio*fref, Kvp, the proportional gain a cycle
    k = Kvp*pp_step*Tref^2/N with and without the hold node's memory, the hold pole's frequency, the
    open-loop crossover k*fref/2pi, the integral zero at KI and sigma, f_z over the crossover, and the
    integral slew a cycle."""
    check(params)
    if ratio not in (31, 32) or ki <= 0 or sigma <= 0:
        raise ValueError("ratio 31 or 32, KI and sigma above zero")
    fref = params["fref"]
    target = ratio * fref
    figures = {name: [] for name in ("kf_hz", "kvp_hz_per_v", "pp_step_v_per_s", "k", "k_memory", "hold_pole",
                                     "hold_pole_hz", "crossover_hz", "fz_hz", "fz_over_crossover", "slew_hz_per_cycle")}
    for index in range(3):
        kf = -params["osc_c"][index] / 2 * target ** 3
        kvp = params["kvp"][index]
        pole = params["pp_pole"][index]
        step = (params["pp_step_pos"][index] + params["pp_step_neg"][index]) / 2
        k = kvp * step / (fref ** 2 * ratio)
        memory = k / (1 - pole)
        crossover = memory * fref / (2 * math.pi)
        kbb = math.sqrt(2 / math.pi) / sigma
        fz = ki * kf * FINE_LSB_SHARE * kbb * fref / (2 * math.pi * kvp * step / (1 - pole))
        for name, value in (("kf_hz", kf), ("kvp_hz_per_v", kvp), ("pp_step_v_per_s", step), ("k", k),
                            ("k_memory", memory), ("hold_pole", pole),
                            ("hold_pole_hz", -math.log(pole) * fref / (2 * math.pi) if 0 < pole < 1 else math.nan),
                            ("crossover_hz", crossover), ("fz_hz", fz), ("fz_over_crossover", fz / crossover),
                            ("slew_hz_per_cycle", ki * kf * FINE_LSB_SHARE)):
            figures[name].append(value)
    return figures


def report(params, ratio=32):
    """Comment lines for a bench log: the parameters and the derived figures at each temperature."""
    figures = derived(params, ratio)
    lines = [f"* blocks: temps {params['temps']} C, vcm {['%.4f' % value for value in params['vcm']]} V, bb_offset {params['bb_offset']:g} s"]
    for index, temp in enumerate(params["temps"]):
        lines.append(
            f"* {temp:g} C: Kf {figures['kf_hz'][index] / 1e6:.3f} MHz at {ratio * params['fref'] / 1e9:.3f} GHz, "
            f"Kvp {params['kvp'][index] / 1e6:.1f} MHz/V, kvp2 {params['kvp2'][index] / 1e6:.1f} MHz/V^2, "
            f"step +{params['pp_step_pos'][index] * 1e-9:.4f}/-{params['pp_step_neg'][index] * 1e-9:.4f} mV/ps, "
            f"offset {params['pp_offset'][index] * 1e3:.2f} mV, clip {params['pp_clip'][index] * 1e9:.3f} ns, "
            f"pole {params['pp_pole'][index]:.3f} ({figures['hold_pole_hz'][index] / 1e6:.1f} MHz), "
            f"k {figures['k'][index]:.4f}, with memory {figures['k_memory'][index]:.4f}, "
            f"crossover {figures['crossover_hz'][index] / 1e6:.2f} MHz, f_z/crossover {figures['fz_over_crossover'][index]:.3f} "
            f"(KI 3, sigma {KBB_SIGMA * 1e12:g} ps)")
    return lines
