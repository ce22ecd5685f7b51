"""The settling run: transistor detectors, pump and sampling network around the phase-domain oscillator."""

import contextlib

import numpy as np

from . import controller, edges, tank
from .ngspice import ROOT, SimulationError, read_table, run_converging

PERIOD = 8e-9
FINE_NETS = [f"f{bit}" for bit in range(8)] + ["dith"]
# The product's 256-cycle acquisition phase (x64, then x8 for its last quarter), and 16-cycle lock
# windows written through the register port. The windows run from the start of tracking, so that lock
# can set while the acquisition phase still runs, four windows after the step has settled. The run
# starts at the code where the loop rests (rest_code), so that the acquisition phase takes up the
# phase step rather than the pump's zero-error step (doc/notes/loop-lock-slow.md).
ACQUISITION = 256
LOCK_WINDOW = 16
KI = 3
# The controller enters TRACK at the reference's second edge; the step comes at the third, the first
# whose detector pulse the proportional path takes whole.
STEP_EDGE = 2


def reference_source(rises, stop):
    """PWL of the reference source: a 100 ps edge rising at each time in rises, high for 4 ns."""
    rises = np.asarray(rises, float)
    if rises.ndim != 1 or len(rises) == 0 or rises[0] <= 0 or np.any(np.diff(rises) < 4.2e-9):
        raise SimulationError("the reference needs rising edges after zero and at least 4.2 ns apart")
    points = ["0 0"]
    for rise in rises[rises < stop]:
        points += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {{vdd}}", f"{rise + 4e-9:.6e} {{vdd}}", f"{rise + 4.1e-9:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def stepped_edges(first, count, step, at):
    """count reference rises a period apart from first, those from index at moved step earlier."""
    index = np.arange(count)
    return first + index * PERIOD - np.where(index >= at, step, 0.0)


def controller_outputs(fine_nets, **others):
    """Controller outputs by name onto deck nets: fine bits 0..7 then dith, and the named others."""
    if len(fine_nets) != 9:
        raise SimulationError("the fine bank takes nine nets: f0..f7 and dith")
    nets = {f"fine{bit}": net for bit, net in enumerate(fine_nets[:8])}
    nets["dith"] = fine_nets[8]
    return {**nets, **others}


def registers(fit, code, loop_write, extra=0, lock_window=LOCK_WINDOW):
    """Register values from reset (enable, manual, warm, the band and code) and the writes of a run.

    extra holds further CTRL bits (pp_off), kept by the CTRL write."""
    ctrl = controller.ENABLE | controller.MANUAL | controller.WARM | (controller.NDIV31 if fit.ratio == 31 else 0) | extra
    return dict(ctrl=ctrl, coarse=fit.coarse, code=code, write_ctrl=ctrl | controller.lock_window(lock_window), write_loop=loop_write)


def deck(fit, vvp, theta, cycles, start_error, shunt=1e9, stop_level=None, watch="balance"):
    """Deck body of the settling run. The reference's first rising edge comes at 2 ns, and its edges
    from STEP_EDGE on come start_error earlier: a phase step one cycle after TRACK begins.

    stop_level, when given, ends the run where the image's watch output passes that level (V): with
    watch "balance" the balance monitor's settled output (vvp of balance_cosim), with "hold" the
    lock-hold counter's held output (vvp of lock_hold_cosim)."""
    stop = cycles * PERIOD + 2e-9
    reference = reference_source(stepped_edges(2e-9, cycles, start_error, STEP_EDGE), stop)
    monitor = stop_level is not None
    if watch not in controller.WATCHED:
        raise SimulationError(f"the settling run watches balance or hold, not {watch!r}")
    watched = {name: name for name in controller.WATCHED[watch]} if monitor else {}
    ending = watched and controller.WATCHED[watch][0]
    outputs = controller_outputs(FINE_NETS, pp_en="pp_en", locked="locked", lol="lol", **watched)
    return f"""
.include "{tank.stdcells()}"
.include "{ROOT / 'benches' / 'phase_osc.spice'}"
* SUPPLY AND REFERENCE
vsup vdd 0 {{vdd}}
vref refsrc 0 {reference}
rref refsrc ref_in 50
cref ref_in 0 5f
xrefbuf ref_in ref vdd 0 refbuf
cwref ref 0 20f
* bias and oscillator warm: their enable is high before the run starts
xen en vdd 0 sg13g2_tiehi
{controller.reset_lines('vdd')}
* BIAS, DETECTORS AND PROPORTIONAL PATH
xbias en ibias_cp ibias_vco vcm vdd 0 bias
* the oscillator's tail diode stands here as a replica load
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.26u as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xpfd ref fb up upb dn dnb vdd 0 pfd
xbb fb ref early earlyb vdd 0 bbflop
cbbq early 0 5f
xprop up upb dn dnb ref pp_en vcm vh ibias_cp vdd 0 propath
cwpp pp_en 0 10f

* VARACTOR ON THE HOLD NODE
* Its gates sit at the vco level's coupling bias of 0.875 vdd; the tank swing on them is left out.
xpvar vh varp varn 0 pvar
vvarp varp 0 {{0.875*vdd}}
vvarn varn 0 {{0.875*vdd}}

* PHASE-DOMAIN OSCILLATOR AND DIVIDER
xosc vh {' '.join(FINE_NETS)} fb vdd 0 phase_osc fc={fit.fc:.9e} ratio={fit.ratio} fref=125e6 kf={fit.kf:.6e}
+ code0={fit.code0:.6f} kvp={fit.kvp:.6e} kvp2={fit.kvp2:.6e} vcm={fit.vcm:.5f} theta={theta:.6f} vlogic={{vdd}}
cfb fb 0 10f

* Only pp_en drives a block through a kit buffer: the code bits feed the phase-domain oscillator's
* sum and locked and lol are only recorded, and twenty buffers were a fifth of the run's time.
{controller.controller_lines(vvp, 'ref', 'early', 'fb', 'rst_n', outputs, buffered=('pp_en',), monitor=monitor and watch)}
* A shunt of about 1 Gohm on every node lets the operating point of the dynamic and switched nodes converge.
.options rshunt={shunt:g}
* The bias block's vcm divider needs a hint, or the operating point fails with some mismatch draws.
.nodeset v(vcm)={{0.5*vdd}}
* vh and both plates of each Cs start from vcm, as they leave the fine search.
.ic v(vh)={fit.vcm:.5f} v(xprop.xha.cst)={fit.vcm:.5f} v(xprop.xha.csb)={fit.vcm:.5f} v(xprop.xhb.cst)={fit.vcm:.5f} v(xprop.xhb.csb)={fit.vcm:.5f}
.tran 5p {stop:.4e} 0 50p
.control
set wr_singlescale
set wr_vecnames
{f"stop when v({ending}) > {stop_level:.4f}" if monitor else ""}
run
wrdata settle.txt v(ref) v(fb) v(vh) v(xosc.code) v(early) v(pp_en) v(locked) v(lol){"".join(f" v({name})" for name in watched)}
.endc
"""


def phase_errors(table, vdd):
    """Reference and feedback rising edges at the detector, and fb - ref for each reference edge (s)."""
    reference = edges.crossings(table["time"], table["v(ref)"], vdd / 2)
    feedback = edges.crossings(table["time"], table["v(fb)"], vdd / 2)
    return reference, edges.pair_errors(reference, feedback, PERIOD)


def residual(errors, last=100):
    """Largest |phase error| over the last reference cycles."""
    errors = np.asarray(errors, float)
    if len(errors) < last:
        raise edges.MeasurementError(f"only {len(errors)} cycles, {last} needed")
    return float(np.max(np.abs(errors[-last:])))


def balance(errors, last=100):
    """Mean phase error over the last reference cycles: the loop's balance point."""
    errors = np.asarray(errors, float)
    if len(errors) < last:
        raise edges.MeasurementError(f"only {len(errors)} cycles, {last} needed")
    return float(np.mean(errors[-last:]))


def rest_code(code0, kf, kvp, offset, pole):
    """The fine code at which the loop rests: vh sits at the proportional path's zero-error rest,
    offset / (1 - pole) from vcm, and the code makes up the frequency that vh's rest gives.

    code0 is the code on frequency with vh at vcm, kf in Hz a code, kvp in Hz/V, offset in V a cycle."""
    values = np.array([code0, kf, kvp, offset, pole], float)
    if not np.all(np.isfinite(values)) or kf <= 0 or kvp <= 0 or not 0 <= pole < 1:
        raise edges.MeasurementError(f"no rest code from code0 {code0!r}, kf {kf!r}, kvp {kvp!r}, offset {offset!r}, pole {pole!r}")
    return float(code0 - kvp * offset / (1 - pole) / kf)


def simulate(folder, name, fit, vdd, start_error=0.2e-9, cycles=200, slots=None, acquisition=ACQUISITION, code=None,
             loop_write=None, late_loop=None, late_edge=20, monitor=None, hold=None):
    """Run the settling run started start_error late; returns (table, reference edges, errors).

    The controller is in TRACK from the second reference edge at code (the fit's code0 if None),
    with the lock window and the LOOP register (KI and the acquisition phase's length, or
    loop_write) written at the first two, and late_loop at edge late_edge. monitor, the balance
    monitor's parameters, ends the run once its settled output rises, within cycles; hold, a count of
    reference cycles, ends it once lock has lasted that many (lock_hold_cosim). Each ngspice
    run is started inside slots, a context manager (cpu.ranked) that sets its rank in the machine's pool."""
    slots = slots or contextlib.nullcontext()
    code = fit.code0 if code is None else code
    loop_write = controller.loop_word(KI, acquisition) if loop_write is None else loop_write
    vvp = controller.compile_controller_cosim(folder / name, **registers(fit, code, loop_write), late_loop=late_loop,
                                              late_edge=late_edge, monitor=monitor, hold=hold)
    stop_level = vdd / 2 if monitor is not None or hold is not None else None
    watch = "hold" if hold is not None else "balance"
    theta = -125e6 * 2e-9
    for _ in range(2):
        # The refbuf and buffer delays move the first error: a short run measures it, and theta is
        # corrected until the feedback meets the reference before the step.
        with slots:
            run_converging(folder / name, "aim", lambda shunt: deck(fit, vvp, theta, 4, start_error, shunt, stop_level, watch))
        _, errors = phase_errors(read_table(folder / name / "settle.txt"), vdd)
        theta += 125e6 * errors[0]
    with slots:
        run_converging(folder / name, "settle", lambda shunt: deck(fit, vvp, theta, cycles, start_error, shunt, stop_level, watch),
                       cpu_minutes=150)
    table = read_table(folder / name / "settle.txt")
    reference, errors = phase_errors(table, vdd)
    return table, reference, errors


def lock_flag(table, vdd):
    """1 when the controller's locked output is high and lol low at the end of the run."""
    try:
        locked, lol = np.asarray(table["v(locked)"], float), np.asarray(table["v(lol)"], float)
    except KeyError as missing:
        raise edges.MeasurementError(f"the run recorded no {missing}") from None
    if len(locked) == 0 or locked.shape != lol.shape or not np.isfinite([locked[-1], lol[-1]]).all():
        raise edges.MeasurementError("the lock outputs hold no final level")
    return int(locked[-1] > vdd / 2 and lol[-1] < vdd / 2)


def lock_cycle(reference, table, vdd):
    """Index of the first reference edge after which locked is high; None if it never rises."""
    rises = edges.crossings(table["time"], table["v(locked)"], vdd / 2)
    if len(rises) == 0:
        return None
    return int(np.searchsorted(np.asarray(reference, float), rises[0]))


def balance_at_rest(table, errors, vdd, cycles):
    """Mean and standard deviation of the phase error over the two whole limit cycles that the balance
    monitor last compared, and their length in reference cycles, from a run that the monitor ended.

    The monitor's boundary output toggles one edge after each limit cycle closes, and its settled
    output is high at the end; a run that reached its limit of cycles without settling fails."""
    try:
        time, boundary, settled = (np.asarray(table[key], float) for key in ("time", "v(boundary)", "v(settled)"))
    except KeyError as missing:
        raise edges.MeasurementError(f"the run recorded no {missing}") from None
    if len(settled) == 0 or not np.isfinite(settled[-1]) or settled[-1] < vdd / 2:
        raise edges.MeasurementError(f"the integral path's mean code still moved after {cycles} reference cycles")
    reference = edges.crossings(time, table["v(ref)"], vdd / 2)
    toggles = np.sort(np.concatenate([edges.crossings(time, boundary, vdd / 2),
                                      edges.crossings(time, boundary, vdd / 2, rising=False)]))
    if len(toggles) < 3:
        raise edges.MeasurementError(f"the balance monitor closed {max(len(toggles) - 1, 0)} limit cycles, two needed")
    # each toggle belongs to the reference edge just before it
    marks = np.searchsorted(reference, toggles[-3:]) - 1
    if marks[0] < 0 or marks[-1] > len(errors) or not (marks[0] < marks[1] < marks[2]):
        raise edges.MeasurementError("the balance monitor's limit cycles do not lie on the run's reference edges")
    window = np.asarray(errors, float)[marks[0]:marks[2]]
    return float(window.mean()), float(window.std()), int(marks[2] - marks[0])
