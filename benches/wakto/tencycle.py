"""The ten-cycle run on transistors alone, started in lock with a planted phase error."""

import numpy as np

from . import controller, edges, tank
from .ngspice import read_table, run_converging
from .settle import FINE_NETS, PERIOD

CORRECTION_SHARE = 0.2
WRONG_WAY = 5e-12
LEVELS = ("vco", "divider", "wakto")


def deck(fit, vvp, ndiv31, ref_delay, pp_on, stop, shunt=1e9):
    """Deck body: the whole IP with the controller; pp_on None keeps the proportional path off."""
    coarse = [f"xtie_c{bit} c{bit} vdig 0 {'sg13g2_tiehi' if fit.coarse >> bit & 1 else 'sg13g2_tielo'}" for bit in range(5)]
    enable = (f"vpp ppsrc 0 pwl(0 0 {pp_on:.4e} 0 {pp_on + 100e-12:.4e} {{vdd}})\nxppbuf pp_en ppsrc vdig 0 sg13g2_buf_1"
              if pp_on is not None else "xtie_pp pp_en vdig 0 sg13g2_tielo")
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
{enable}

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


def power_mw(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the source current (ngspice gives it negative when sourcing)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or stop <= start:
        raise edges.MeasurementError("the power window holds fewer than two points")
    return float(-np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * vdd * 1e3)


def simulate(folder, name, fit, ndiv31, vdd, planted, cycles=10):
    """Open-loop aim run, then the closed run; returns the figures and the closed run's table."""
    work = folder / name
    vvp = controller.compile_controller(work, fit.code0)
    _, shunt = run_converging(work, "aim", lambda shunt: deck(fit, vvp, ndiv31, 0.5e-9, None, 36e-9, shunt), minutes=30, levels=LEVELS)
    aim = read_table(work / "tencycle.txt")
    feedback = edges.crossings(aim["time"], aim["v(fb)"], vdd / 2)
    reference = edges.crossings(aim["time"], aim["v(ref)"], vdd / 2)
    settled = feedback[feedback > 12e-9]
    if len(settled) < 2 or len(reference) < 1:
        raise edges.MeasurementError(f"the open-loop run gave {len(feedback)} feedback edges by 36 ns")
    period = float(np.mean(np.diff(settled)))
    buffer_delay = reference[0] - 0.55e-9
    first = settled[0]
    # The reference edge at the detector lands planted ahead of the feedback edge.
    ref_delay = first - planted - buffer_delay - 0.05e-9
    while ref_delay > PERIOD:
        ref_delay -= PERIOD
    pp_on = first - planted - 2.6e-9
    stop = first + (cycles + 0.6) * period
    # The closed run starts from the aim run's shunt, so that the divider powers up in the same state.
    shunts = (shunt, *(other for other in (1e9, 3e9, 1e8) if other != shunt))
    run_converging(work, "closed", lambda shunt: deck(fit, vvp, ndiv31, ref_delay, pp_on, stop, shunt), shunts, 45, LEVELS)
    table = read_table(work / "tencycle.txt")
    reference = edges.crossings(table["time"], table["v(ref)"], vdd / 2)
    feedback = edges.crossings(table["time"], table["v(fb)"], vdd / 2)
    reference = reference[reference > first - PERIOD / 2][:cycles]
    closed = edges.pair_errors(reference, feedback, PERIOD)
    open_feedback = first + period * np.arange(len(reference))
    open_errors = open_feedback - reference
    tank = edges.crossings(table["time"], table["v(xtop.tankp)"] - table["v(xtop.tankn)"], 0.0)
    used = feedback[(feedback > first - PERIOD / 2) & (feedback < stop)]
    figures = {
        "count_error": edges.count_error(tank, used, 31 if ndiv31 else 32),
        "correction_sign": correction_sign(open_errors, closed, planted),
        "power_mw": power_mw(table["time"], table["i(vsup)"], vdd, first, used[-1]),
        "initial_error_ps": closed[0] * 1e12,
        "final_error_ps": closed[-1] * 1e12,
        "open_final_error_ps": open_errors[-1] * 1e12,
    }
    return figures, table, closed, open_errors
