"""The settling run: transistor detectors, pump and sampling network around the phase-domain oscillator."""

import contextlib

import numpy as np

from . import controller, edges, tank
from .ngspice import ROOT, read_table, run_converging

PERIOD = 8e-9
FINE_NETS = [f"f{bit}" for bit in range(8)] + ["dith"]


def deck(fit, vvp, theta, cycles, shunt=1e9):
    """Deck body of the settling run. The reference's first rising edge comes at 2 ns."""
    stop = cycles * PERIOD + 2e-9
    return f"""
.include "{tank.stdcells()}"
.include "{ROOT / 'benches' / 'phase_osc.spice'}"
* SUPPLY AND REFERENCE
vsup vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} 2n 100p 100p 3.9n 8n)
rref refsrc ref_in 50
cref ref_in 0 5f
xrefbuf ref_in ref vdd 0 refbuf
cwref ref 0 20f
xen en vdd 0 sg13g2_tiehi
{controller.reset_lines('vdd')}
* BIAS, DETECTORS AND PROPORTIONAL PATH
xbias en ibias_cp ibias_vco vcm vdd 0 bias
* the oscillator's tail diode stands here as a replica load
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.26u as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xpfd ref fb up upb dn dnb vdd 0 pfd
xbb fb ref early earlyb vdd 0 bbflop
cbbq early 0 5f
xprop up upb dn dnb ref en vcm vh ibias_cp vdd 0 propath

* VARACTOR ON THE HOLD NODE
* Its gates sit at the vco level's coupling bias of 0.875 vdd; the tank swing on them is left out.
xpvar vh varp varn 0 pvar
vvarp varp 0 {{0.875*vdd}}
vvarn varn 0 {{0.875*vdd}}

* PHASE-DOMAIN OSCILLATOR AND DIVIDER
xosc vh {' '.join(FINE_NETS)} fb vdd 0 phase_osc fc={fit.fc:.9e} ratio={fit.ratio} fref=125e6 kf={fit.kf:.6e}
+ code0={fit.code0:.6f} kvp={fit.kvp:.6e} kvp2={fit.kvp2:.6e} vcm={fit.vcm:.5f} theta={theta:.6f} vlogic={{vdd}}
cfb fb 0 10f

{controller.lines(vvp, 'ref', 'early', 'rst_n', FINE_NETS)}
* A shunt of about 1 Gohm on every node lets the operating point of the dynamic and switched nodes converge.
.options rshunt={shunt:g}
* The bias block's vcm divider needs a hint, or the operating point fails with some mismatch draws.
.nodeset v(vcm)={{0.5*vdd}}
* vh and both plates of Cs start from vcm, as they leave the fine search.
.ic v(vh)={fit.vcm:.5f} v(xprop.cst)={fit.vcm:.5f} v(xprop.csb)={fit.vcm:.5f}
.tran 5p {stop:.4e} 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(ref) v(fb) v(vh) v(xosc.code) v(early)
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


def simulate(folder, name, fit, vdd, start_error=0.2e-9, cycles=200, ki=3, acq_cycles=256, slots=None):
    """Run the settling run started start_error late; returns (table, reference edges, errors).

    The controller starts as it enters tracking: KI times 64 for acq_cycles, then KI. Each ngspice run
    holds slots, a context manager that bounds the runs at once across the bench."""
    slots = slots or contextlib.nullcontext()
    vvp = controller.compile_controller(folder / name, fit.code0, ki=ki, acq_cycles=acq_cycles)
    theta = -125e6 * (2e-9 + start_error)
    for _ in range(2):
        # The refbuf and buffer delays move the first error: a short run measures it, and theta is corrected.
        with slots:
            run_converging(folder / name, "aim", lambda shunt: deck(fit, vvp, theta, 4, shunt))
        _, errors = phase_errors(read_table(folder / name / "settle.txt"), vdd)
        theta -= 125e6 * (start_error - errors[0])
    with slots:
        run_converging(folder / name, "settle", lambda shunt: deck(fit, vvp, theta, cycles, shunt), minutes=40)
    table = read_table(folder / name / "settle.txt")
    reference, errors = phase_errors(table, vdd)
    return table, reference, errors
