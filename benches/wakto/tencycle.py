"""The ten-cycle run on transistors alone, started in lock with a planted phase error."""

import contextlib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import controller, edges, tank
from .ngspice import read_table, run_converging
from .settle import FINE_NETS, PERIOD

CORRECTION_SHARE = 0.2
WRONG_WAY = 5e-12
LEVELS = ("vco", "divider", "wakto")
AIM_STOP = 36e-9
SETTLED = 12e-9
AIM_SPREAD = 2


def deck(fit, vvp, ndiv31, ref_delay, pp_on, stop, shunt=1e9):
    """Deck body: the whole IP with the controller; pp_on None holds the proportional path's enable low."""
    coarse = [f"xtie_c{bit} c{bit} vdig 0 {'sg13g2_tiehi' if fit.coarse >> bit & 1 else 'sg13g2_tielo'}" for bit in range(5)]
    # The open decks keep the enable's buffer, so that they differ from the closed deck in its source alone.
    source = f"pwl(0 0 {pp_on:.4e} 0 {pp_on + 100e-12:.4e} {{vdd}})" if pp_on is not None else "0"
    return f"""
.include "{tank.stdcells()}"
* SUPPLIES: vsup feeds the analog blocks; vdig the controller's kit interface cells
vsup vdd 0 {{vdd}}
vdg vdig 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.5e} 100p 100p 3.9n 8n)
rref refsrc ref_in 50
cref ref_in 0 5f

* STATIC CONTROLS FROM KIT CELLS
{chr(10).join(coarse)}
xtie_n ndiv31 vdig 0 {'sg13g2_tiehi' if ndiv31 else 'sg13g2_tielo'}
xtie_en vco_en vdig 0 sg13g2_tiehi
vpp ppsrc 0 {source}
xppbuf pp_en ppsrc vdig 0 sg13g2_buf_1

xtop ref_in ndiv31 pp_en vco_en c0 c1 c2 c3 c4 {' '.join(FINE_NETS)} ref early fb vh clk_out vdd 0 wakto
cout clk_out 0 100f
xoutload clk_load clk_out vdig 0 sg13g2_inv_1

{controller.reset_lines('vdig')}
{controller.lines(vvp, 'ref', 'early', 'rst_n', FINE_NETS).replace(' vdd 0 sg13g2_buf_1', ' vdig 0 sg13g2_buf_1')}
* The coil is a DC short: a small imbalance starts the tank near its final amplitude.
.ic v(xtop.tankp)=0.69 v(xtop.tankn)=0.61
* A shunt of about 1 Gohm on every node lets the operating point of the dynamic and switched nodes converge.
.options rshunt={shunt:g}
* The bias block's vcm divider needs a hint, or the operating point can fail.
.nodeset v(xtop.vcm)={{0.5*vdd}}
.tran 2p {stop:.4e} 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata tencycle.txt v(ref) v(fb) v(xtop.tankp) v(xtop.tankn) v(vh) i(vsup)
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


def aim_code(codes, periods, period=PERIOD):
    """The fine code, fraction included, at which the feedback period is the reference's, between two runs."""
    (first, second), (slow, fast) = codes, periods
    if first == second or not all(np.isfinite([slow, fast])) or min(slow, fast) <= 0:
        raise edges.MeasurementError("the aim needs two runs at two codes with finite periods")
    if (fast - slow) * (second - first) >= 0:
        raise edges.MeasurementError(f"a higher fine code did not shorten the feedback period ({codes}: {periods} s)")
    # Frequency is near linear in the code, so interpolate 1/period rather than the period.
    return first + (1 / period - 1 / slow) * (second - first) / (1 / fast - 1 / slow)


def power_mw(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the source current (ngspice gives it negative when sourcing)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or stop <= start:
        raise edges.MeasurementError("the power window holds fewer than two points")
    return float(-np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * vdd * 1e3)


def settled_feedback(table, vdd):
    """Feedback edges after the tank has settled, their mean period and the first reference edge of an aim run."""
    feedback = edges.crossings(table["time"], table["v(fb)"], vdd / 2)
    reference = edges.crossings(table["time"], table["v(ref)"], vdd / 2)
    settled = feedback[feedback > SETTLED]
    if len(settled) < 2 or len(reference) < 1:
        raise edges.MeasurementError(f"the open-loop run gave {len(feedback)} feedback edges by {AIM_STOP * 1e9:.0f} ns")
    return settled[0], float(np.mean(np.diff(settled))), reference[0]


def simulate(folder, name, fit, ndiv31, vdd, planted, cycles=10, slots=None):
    """Aim runs, then the open and closed runs side by side; returns the figures and both runs' errors.

    slots is a context manager that each ngspice run holds, to bound the runs at once across the bench."""
    slots = slots or contextlib.nullcontext()
    work = folder / name
    ratio = 31 if ndiv31 else 32

    def aim(code, tag, shunts=(1e9, 3e9, 1e8)):
        # The integral path is held (KI = 0) at an integer code, so that neither dither nor the bang-bang moves the period.
        vvp = controller.compile_controller(work / tag, code, ki=0)
        with slots:
            _, shunt = run_converging(work / tag, "aim", lambda shunt: deck(fit, vvp, ndiv31, 0.5e-9, None, AIM_STOP, shunt),
                                      shunts, 30, LEVELS)
        return settled_feedback(read_table(work / tag / "tencycle.txt"), vdd), shunt

    # AIM: THE CODE AT WHICH THE WHOLE DECK RUNS AT N x FREF
    start = round(fit.code0)
    (first_a, period_a, reference_a), shunt = aim(start, "aim1")
    guess = start + (ratio / PERIOD - ratio / period_a) / fit.kf
    other = round(guess)
    if abs(other - start) < AIM_SPREAD:
        other = start + (AIM_SPREAD if guess >= start else -AIM_SPREAD)
    (first_b, period_b, _), _ = aim(other, "aim2", (shunt, *(value for value in (1e9, 3e9, 1e8) if value != shunt)))
    code = aim_code((start, other), (period_a, period_b))
    share = (code - start) / (other - start)
    first = first_a + share * (first_b - first_a)
    period = period_a + share * (period_b - period_a)
    print(f"* ten-cycle aim N = {ratio}: fine {start} -> {period_a * 1e12:.2f} ps, {other} -> {period_b * 1e12:.2f} ps; "
          f"preset {code:.4f} (tank fit {fit.code0:.4f})", flush=True)

    # PLANTED ERROR AND RUN LENGTH
    buffer_delay = reference_a - 0.55e-9
    # The reference edge at the detector lands planted ahead of the feedback edge.
    ref_delay = first - planted - buffer_delay - 0.05e-9
    while ref_delay > PERIOD:
        ref_delay -= PERIOD
    pp_on = first - planted - 2.6e-9
    stop = first + (cycles + 0.6) * period

    # OPEN AND CLOSED RUNS, EQUAL BUT FOR THE PROPORTIONAL PATH'S ENABLE
    vvp = controller.compile_controller(work, code)
    # Both start from the aim run's shunt, so that the divider powers up in the same state.
    shunts = (shunt, *(value for value in (1e9, 3e9, 1e8) if value != shunt))

    def run(tag, enable):
        with slots:
            run_converging(work / tag, "ten", lambda shunt: deck(fit, vvp, ndiv31, ref_delay, enable, stop, shunt), shunts, 45, LEVELS)
        return read_table(work / tag / "tencycle.txt")

    with ThreadPoolExecutor(2) as pool:
        open_job, closed_job = pool.submit(run, "open", None), pool.submit(run, "closed", pp_on)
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
