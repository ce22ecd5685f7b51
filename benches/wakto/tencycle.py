"""The ten-cycle run on transistors alone, started in lock with a planted phase error."""

import contextlib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import controller, edges, settle, tank
from .ngspice import read_table, run_converging
from .settle import FINE_NETS, PERIOD

CORRECTION_SHARE = 0.2
WRONG_WAY = 5e-12
LEVELS = ("vco", "divider", "wakto")
# The aim run reads the tank's period from its settled cycles, 12 to 24 ns, and places the first
# judged feedback edge by whole feedback periods from a settled one.
AIM_STOP = 24e-9
START_STOP = 13e-9
SETTLED = 12e-9
# A second aim run takes the fine gain on the whole deck only when the first preset lies this many
# codes or more from the aimed code: the tank fit's gain, about a tenth off, then errs by 0.15 code
# or less, 0.3 ps a cycle.
SECOND_AIM = 1.5
# The run ends this long after the eleventh feedback edge is due, which closes the tenth counted cycle.
TAIL = 1e-9
# The judged window starts at the first feedback edge after 20 ns, so that the controller's reset can
# rise two reference edges before it: TRACK, and with it pp_en, begins one cycle before the window.
FIRST = 20e-9
RESET_LEAD = 19e-9
AIM_REFERENCE = "pulse(0 {vdd} 0.5n 100p 100p 3.9n 8n)"
DRIVING = ("pp_en", "dith", *(f"fine{bit}" for bit in range(8)))


def deck(fit, vvp, reference, reset_at, stop, shunt=1e9, varactor=None):
    """Deck body: the whole IP and the controller, whose reset rises at reset_at; reference is the source's waveform.

    varactor, when given, is the level the varactor gates start from (V)."""
    start = f"\n.ic v(xtop.xvco.varp)={varactor:.5f} v(xtop.xvco.varn)={varactor:.5f}" if varactor is not None else ""
    outputs = settle.controller_outputs(FINE_NETS, pp_en="pp_en", locked="locked", lol="lol")
    coarse = [f"xtie_c{bit} c{bit} vdig 0 {'sg13g2_tiehi' if fit.coarse >> bit & 1 else 'sg13g2_tielo'}" for bit in range(5)]
    return f"""
.include "{tank.stdcells()}"
* SUPPLIES: vsup feeds the analog blocks; vdig the controller's kit interface cells
vsup vdd 0 {{vdd}}
vdg vdig 0 {{vdd}}
vref refsrc 0 {reference}
rref refsrc ref_in 50
cref ref_in 0 5f

* STATIC CONTROLS FROM KIT CELLS
* The controller's outputs are low at the operating point, before d_cosim's first event: vco_en from
* the controller would start the run with the bias off. In a manual warm run coarse, ndiv31 and
* vco_en hold their register values, so tie cells give them from the operating point on.
{chr(10).join(coarse)}
xtie_n ndiv31 vdig 0 {'sg13g2_tiehi' if fit.ratio == 31 else 'sg13g2_tielo'}
xtie_en vco_en vdig 0 sg13g2_tiehi

xtop ref_in ndiv31 pp_en vco_en c0 c1 c2 c3 c4 {' '.join(FINE_NETS)} ref early fb vh clk_out vdd 0 wakto
cout clk_out 0 100f
xoutload clk_load clk_out vdig 0 sg13g2_inv_1

* CONTROLLER RESET
vrst rst_src 0 pwl(0 0 {reset_at:.4e} 0 {reset_at + 100e-12:.4e} {{vdd}})
xrst_buf rst_n rst_src vdig 0 sg13g2_buf_1
* The code bits and pp_en drive the fine bank and the proportional path through kit buffers; the
* outputs that tie cells replace, and locked and lol, are the bridges' own nets.
{controller.controller_lines(vvp, 'ref', 'early', 'fb', 'rst_n', outputs, supply='vdig', buffered=DRIVING)}
* The coil is a DC short: a small imbalance starts the tank near its final amplitude.
.ic v(xtop.tankp)=0.69 v(xtop.tankn)=0.61
* vh and both plates of each Cs start from vcm, as in lock.
.ic v(vh)={fit.vcm:.5f} v(xtop.xprop.xha.cst)={fit.vcm:.5f} v(xtop.xprop.xha.csb)={fit.vcm:.5f} v(xtop.xprop.xhb.cst)={fit.vcm:.5f} v(xtop.xprop.xhb.csb)={fit.vcm:.5f}
* The tank's start kicks the AC-coupled varactor gates, which recover through their bias resistors
* over tens of ns; starting them above their rest by the kick puts them at rest once the tank runs.{start}
* A shunt of about 1 Gohm on every node lets the operating point of the dynamic and switched nodes converge.
.options rshunt={shunt:g}
* ngspice tightens the truncation tolerance TRTOL from 7 to its xtrtol (1) once a deck holds an
* event-driven instance (the controller's bridges), which doubled the time points; the analog part
* keeps TRTOL 7 as in the decks without the controller (doc/notes/xspice-trtol.md).
.options xtrtol=7
* The bias block's vcm divider needs a hint, or the operating point can fail.
.nodeset v(xtop.vcm)={{0.5*vdd}}
.tran 2p {stop:.4e} 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata tencycle.txt v(ref) v(fb) v(xtop.tankp) v(xtop.tankn) v(vh) i(vsup) v(pp_en) v(xtop.xvco.varp) v(xtop.xvco.varn)
.endc
"""


def correction_sign(open_errors, closed_errors, planted):
    """1 where the closed loop pulls the planted error towards zero against the open loop, and never the wrong way."""
    open_errors, closed_errors = np.asarray(open_errors, float), np.asarray(closed_errors, float)
    if len(open_errors) != len(closed_errors) or len(open_errors) < 3 or planted == 0:
        raise edges.MeasurementError("correction needs equal runs of three cycles or more and a planted error")
    pulled = np.sign(planted) * (open_errors - closed_errors)
    return int(pulled[-1] > CORRECTION_SHARE * abs(planted) and np.all(pulled > -WRONG_WAY))


def drift(errors):
    """Least-squares slope of the phase error against the reference cycle (s a cycle); positive = feedback slower."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < 3 or not np.all(np.isfinite(errors)):
        raise edges.MeasurementError("the drift needs three finite phase errors or more")
    return float(np.polyfit(np.arange(len(errors)), errors, 1)[0])


def model_share_pct(transistor, model):
    """|model - transistor| as % of the transistor figure."""
    if not np.isfinite([transistor, model]).all() or transistor == 0:
        raise edges.MeasurementError(f"no share of a transistor figure of {transistor!r} against {model!r}")
    return float(100 * abs(model - transistor) / abs(transistor))


def power_mw(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the source current (ngspice gives it negative when sourcing)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or stop <= start:
        raise edges.MeasurementError("the power window holds fewer than two points")
    return float(-np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * vdd * 1e3)


def varactor_start(table, early=(2e-9, 4e-9), late=(10e-9, 12e-9)):
    """The level the varactor gates should start from, so that the tank's start leaves them at rest.

    Their rest is the operating point's level; the kick is their gap from it just after the tank starts,
    carried back to zero time along the exponential recovery seen between the two windows."""
    time = np.asarray(table["time"], float)
    gates = (np.asarray(table["v(xtop.xvco.varp)"], float) + np.asarray(table["v(xtop.xvco.varn)"], float)) / 2
    rest = gates[0]
    gaps = []
    for low, high in (early, late):
        inside = (time >= low) & (time < high)
        if inside.sum() < 2:
            raise edges.MeasurementError(f"the run holds no varactor levels between {low * 1e9:g} and {high * 1e9:g} ns")
        gaps.append(rest - float(gates[inside].mean()))
    first, second = gaps
    if not np.isfinite([rest, first, second]).all():
        raise edges.MeasurementError("the varactor levels are not finite")
    if abs(first) < 2e-3 or second / first <= 0 or abs(second) >= abs(first):
        return float(rest + first)
    decay = (late[0] - early[0]) / np.log(first / second)
    return float(rest + first * np.exp((early[0] + early[1]) / 2 / decay))


def preset(ratio, points, kf):
    """The fine code, fraction included, at which the feedback period is the reference's.

    points holds (integer code, measured feedback period) of one or two aim runs. With two codes the
    gain is their secant, read on the whole deck; with one, kf (Hz a code) from the tank fit."""
    if not 1 <= len(points) <= 2:
        raise edges.MeasurementError(f"the preset takes one or two aim runs, not {len(points)}")
    codes = [float(code) for code, _ in points]
    frequencies = []
    for code, period in points:
        if not np.isfinite(period) or not 0.5 * PERIOD < period < 2 * PERIOD:
            raise edges.MeasurementError(f"an aim run at code {code} gave a feedback period of {period!r} s")
        frequencies.append(ratio / period)
    gain = kf
    if len(points) == 2:
        if codes[1] == codes[0]:
            raise edges.MeasurementError("two aim runs at one code give no gain")
        gain = (frequencies[1] - frequencies[0]) / (codes[1] - codes[0])
    if not np.isfinite(gain) or gain <= 0:
        raise edges.MeasurementError(f"the fine gain of {gain!r} Hz a code does not raise the frequency")
    return codes[-1] + (ratio / PERIOD - frequencies[-1]) / gain


def settled_feedback(table, vdd, ratio):
    """The first feedback edge after FIRST, the feedback period and the first reference edge of an aim run.

    The period is ratio times the tank's mean period over its settled cycles; the first edge is the
    first settled feedback edge moved on by whole periods."""
    if ratio not in (31, 32):
        raise edges.MeasurementError(f"the divider has ratios 31 and 32, not {ratio!r}")
    feedback = edges.crossings(table["time"], table["v(fb)"], vdd / 2)
    reference = edges.crossings(table["time"], table["v(ref)"], vdd / 2)
    tank = edges.crossings(table["time"], table["v(xtop.tankp)"] - table["v(xtop.tankn)"], 0.0)
    settled, cycles = feedback[feedback > SETTLED], tank[tank > SETTLED]
    if len(settled) < 1 or len(reference) < 1 or len(cycles) < 20:
        raise edges.MeasurementError(f"the aim run gave {len(settled)} settled feedback edges and {len(cycles)} tank "
                                     f"cycles by {table['time'][-1] * 1e9:.0f} ns")
    period = ratio * float(np.mean(np.diff(cycles)))
    if not 0.5 * PERIOD < period < 2 * PERIOD:
        raise edges.MeasurementError(f"the aim run's tank gives a feedback period of {period * 1e12:.1f} ps")
    first = settled[0] + max(0, int(np.floor((FIRST - settled[0]) / period)) + 1) * period
    return float(first), period, reference[0]


def simulate(folder, name, fit, ndiv31, vdd, planted, cycles=10, slots=None):
    """Aim runs, then the open and closed runs side by side; returns the figures and both runs' errors.

    slots is a context manager (cpu.ranked) around each ngspice run that sets its rank in the machine's pool."""
    slots = slots or contextlib.nullcontext()
    work = folder / name
    ratio = 31 if ndiv31 else 32

    def aim(code, tag, stop, varactor=None, shunts=(1e9, 3e9, 1e8)):
        # The integral path is held (KI = 0) at an integer code, so that neither dither nor the bang-bang moves the period.
        vvp = controller.compile_controller_cosim(work / tag, **settle.registers(fit, code, controller.loop_word(0, 256), controller.PP_OFF))
        with slots:
            _, shunt = run_converging(work / tag, "aim", lambda shunt: deck(fit, vvp, AIM_REFERENCE, 1e-9, stop, shunt, varactor),
                                      shunts, 150, LEVELS)
        return read_table(work / tag / "tencycle.txt"), shunt

    # AIM: THE CODE AT WHICH THE WHOLE DECK RUNS AT N x FREF
    # A short run finds the varactor gates' kick, then the aim run starts past it and measures the period.
    start = round(fit.code0)
    kicked, shunt = aim(start, "start", START_STOP)
    varactor = varactor_start(kicked)
    table, _ = aim(start, "aim", AIM_STOP, varactor, (shunt, *(value for value in (1e9, 3e9, 1e8) if value != shunt)))
    first, period_aim, reference_a = settled_feedback(table, vdd, ratio)
    points = [(start, period_aim)]
    code = preset(ratio, points, fit.kf)
    # The whole deck runs several MHz from the tank fit at slow and fast, and its fine gain differs from
    # the fit's by about a tenth: a second aim run at the nearest integer code takes the gain on the
    # deck itself, so that the preset is read within a fraction of a code.
    if abs(code - start) >= SECOND_AIM:
        table, _ = aim(round(code), "aim2", AIM_STOP, varactor, (shunt, *(value for value in (1e9, 3e9, 1e8) if value != shunt)))
        first, period_aim, reference_a = settled_feedback(table, vdd, ratio)
        points.append((round(code), period_aim))
        code = preset(ratio, points, fit.kf)
    period = PERIOD
    # At the preset the feedback edges come earlier by the share the period shrinks, counted from the start.
    first *= PERIOD / period_aim
    print(f"* ten-cycle aim N = {ratio}: varactor gates from {kicked['v(xtop.xvco.varp)'][0]:.4f} V started at {varactor:.4f} V; "
          + "; ".join(f"fine {aimed} -> {measured * 1e12:.2f} ps" for aimed, measured in points)
          + f"; preset {code:.4f} (tank fit {fit.code0:.4f})", flush=True)

    # PLANTED ERROR AND RUN LENGTH
    # The reference meets the feedback until the judged window, whose edges all come planted earlier:
    # a phase step one cycle after TRACK begins.
    aligned = first - (reference_a - 0.55e-9) - 0.05e-9
    earlier = int((aligned - 0.3e-9) // PERIOD)
    stop = first + cycles * period + TAIL
    reference = settle.reference_source(settle.stepped_edges(aligned - earlier * PERIOD, earlier + cycles + 2, planted, earlier), stop)
    reset_at = first - planted - RESET_LEAD

    # OPEN AND CLOSED RUNS, EQUAL BUT FOR CTRL.pp_off
    # Both start from the aim run's shunt, so that the divider powers up in the same state.
    shunts = (shunt, *(value for value in (1e9, 3e9, 1e8) if value != shunt))
    loop_write = controller.loop_word(settle.KI, settle.ACQUISITION)

    def run(tag, extra):
        vvp = controller.compile_controller_cosim(work / tag, **settle.registers(fit, code, loop_write, extra))
        with slots:
            run_converging(work / tag, "ten", lambda shunt: deck(fit, vvp, reference, reset_at, stop, shunt, varactor), shunts, 150, LEVELS)
        return read_table(work / tag / "tencycle.txt")

    with ThreadPoolExecutor(2) as pool:
        open_job, closed_job = pool.submit(run, "open", controller.PP_OFF), pool.submit(run, "closed", 0)
        open_table, table = open_job.result(), closed_job.result()

    # FIGURES
    def errors(run_table):
        reference = edges.crossings(run_table["time"], run_table["v(ref)"], vdd / 2)
        feedback = edges.crossings(run_table["time"], run_table["v(fb)"], vdd / 2)
        reference = reference[reference > first - PERIOD / 2][:cycles]
        if len(reference) < cycles:
            raise edges.MeasurementError(f"{len(reference)} reference edges in the judged window, {cycles} needed")
        return edges.pair_errors(reference, feedback, PERIOD), feedback

    closed, feedback = errors(table)
    open_errors, _ = errors(open_table)
    tank_edges = edges.crossings(table["time"], table["v(xtop.tankp)"] - table["v(xtop.tankn)"], 0.0)
    used = feedback[(feedback > first - PERIOD / 2) & (feedback < stop)]
    figures = {
        "count_error": edges.count_error(tank_edges, used, ratio),
        "correction_sign": correction_sign(open_errors, closed, planted),
        "power_mw": power_mw(table["time"], table["i(vsup)"], vdd, first, used[-1]),
        "open_drift_ps": drift(open_errors) * 1e12,
        "preset_code": code,
        "initial_error_ps": closed[0] * 1e12,
        "final_error_ps": closed[-1] * 1e12,
        "open_initial_error_ps": open_errors[0] * 1e12,
        "open_final_error_ps": open_errors[-1] * 1e12,
        "tencycle_correction_ps": (open_errors[-1] - closed[-1]) * 1e12,
    }
    return figures, table, closed, open_errors
