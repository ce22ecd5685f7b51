"""Transient decks of the oscillator level and its frequency at a set of codes."""

import os
from pathlib import Path

import numpy as np

from . import edges
from .ngspice import SimulationError, read_table, run, run_converging

VCM = 0.6
TANK_CM = 0.65
KICK = 0.04
STEP = 5e-12
# Node shunts tried in turn while the operating point fails: none first, as every sign-off corner runs.
SHUNTS = (None, 1e9, 3e9, 1e8)
PERIOD_GUESS = 0.27e-9


def stdcells():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise SimulationError(f"no standard-cell netlist at {path}")
    return path


def bits(value, width, name):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{name} code {value} is outside 0..{2 ** width - 1}")
    return [(value >> bit) & 1 for bit in range(width)]


def circuit(coarse, fine, dith, vh, shunt=None, extra=""):
    """The vco level with its supplies, bias, code drivers and loads; extra holds a bench's own lines.

    shunt, when given, is a resistance (ohm) from every node to ground for the operating point."""
    levels = bits(coarse, 5, "coarse") + bits(fine, 8, "fine") + bits(dith, 1, "dither")
    names = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(8)] + ["dith"]
    drivers = "\n".join(f"xd{name} {name} {'vdd' if level else '0'} vdd 0 sg13g2_buf_1" for name, level in zip(names, levels))
    return f"""\
.include "{stdcells()}"
.options method=trap{f" rshunt={shunt:g}" if shunt else ""}

* SUPPLIES
* The core, the bias block, the output buffer and the rest have their own sources so that each
* power is read alone.
vsup vdd 0 {{vdd}}
vcore vddc 0 {{vdd}}
vbias vddb 0 {{vdd}}
vbuf vddo 0 {{vdd}}

* BIAS
* The bias block feeds the tail as in the IP; vitail reads its current. The pump reference drives a
* replica of the proportional path's mirror diode. vh comes through the hold node's impedance (its
* switch resistance and 0.2 pF).
xbias en ibias_cp ibias_vco vcm vddb 0 bias
vitail ibias_vco itail 0
xcpload ibias_cp ibias_cp 0 0 sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u
vhold vhs 0 {vh:.4f}
xrh vhs vh 0 rppd w=0.5u l=2u
xch vh 0 cap_cmim w=11.5u l=11.5u

* CODE DRIVERS
* Kit buffers tied to the corner's supply or ground, as the controller's output buffers will drive them.
{drivers}
xden en vdd vdd 0 sg13g2_buf_1

* OSCILLATOR
xvco vh c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 dith itail en tankp tankn vddc 0 vco

* LOADS
* The output buffer drives 100 fF and a kit inverter; the prescaler itself loads the tank, dividing
* by 2, with its output loaded like the counter's clock input.
xbuf tankp tankn clk_out vddo 0 outbuf
cclk clk_out 0 100f
xclk clk_next clk_out vdd 0 sg13g2_inv_1
cnext clk_next 0 2f
xmc mc vdd 0 sg13g2_tielo
xpre tankp tankn mc pre_out vdd 0 tspc23
cpre pre_out 0 10f
{extra}"""


def deck(coarse, fine, dith, vh, cycles=30, data="tank.txt", shunt=None, extra="", max_step=STEP):
    """Deck body: the vco level with its loads, started from a tank imbalance, run for about cycles periods."""
    stop = cycles * PERIOD_GUESS
    return circuit(coarse, fine, dith, vh, shunt, extra) + f"""
* START
* The coil is a DC short, so the imbalance sets its starting current (kick/2.5 ohm): +-40 mV
* stores about the energy of the steady swing, and the tank starts near its final amplitude.
.ic v(tankp)={TANK_CM + KICK:.3f} v(tankn)={TANK_CM - KICK:.3f}
.tran {STEP:.3g} {stop:.4g} 0 {max_step:.3g}
.save v(tankp) v(tankn) v(clk_out) i(vcore) i(vbuf) i(vbias) i(vitail)
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(tankp) v(tankn) v(clk_out) i(vcore) i(vbuf) i(vbias) i(vitail)
.endc
"""


def simulate(folder, name, coarse, fine, dith, vh, cycles=30):
    """Run one deck and return its waveform table."""
    folder = Path(folder)
    data = f"{name}.txt"
    # At ss, 1.14 V and -40 C some decks find no operating point from the tank's start levels; a
    # node shunt then lets Newton's method converge.
    _, shunt = run_converging(folder, name, lambda shunt: deck(coarse, fine, dith, vh, cycles, data, shunt),
                              SHUNTS, levels=("vco",))
    if shunt is not None:
        print(f"* {name}: operating point with a {shunt:g} ohm node shunt", flush=True)
    return read_table(folder / data)


def oscillation(table, cycles=10):
    """Frequency (Hz) from the rising zero crossings of v(tankp)-v(tankn) over the last cycles."""
    return edges.frequency(table["time"], table["v(tankp)"] - table["v(tankn)"], 0.0, cycles)


def swing(table, cycles=10):
    """Peak differential swing (V) over the last cycles."""
    difference = table["v(tankp)"] - table["v(tankn)"]
    start = edges.crossings(table["time"], difference, 0.0)[-1 - cycles]
    last = difference[table["time"] >= start]
    return (last.max() - last.min()) / 2


def duty(table, vdd, cycles=10):
    """Share of each clk_out period spent above vdd/2 (%), over the last cycles."""
    time, clock = table["time"], table["v(clk_out)"]
    rising = edges.crossings(time, clock, vdd / 2)
    falling = edges.crossings(time, clock, vdd / 2, rising=False)
    if len(rising) < cycles + 1:
        raise edges.MeasurementError(f"clk_out has {len(rising)} rising edges, {cycles + 1} needed")
    start, stop = rising[-1 - cycles], rising[-1]
    falls = falling[(falling > start) & (falling < stop)]
    if len(falls) != cycles:
        raise edges.MeasurementError(f"clk_out has {len(falls)} falling edges in {cycles} periods")
    return 100 * np.sum(falls - rising[-1 - cycles:-1]) / (stop - start)


def current(table, source, cycles=10):
    """Mean current (A) drawn from a supply source over the last cycles."""
    start = edges.crossings(table["time"], table["v(tankp)"] - table["v(tankn)"], 0.0)[-1 - cycles]
    window = table["time"] >= start
    time = table["time"][window]
    return -np.trapezoid(table[f"i({source})"][window], time) / (time[-1] - time[0])


def frequency(folder, name, coarse, fine, dith, vh, cycles=30):
    """Oscillation frequency (Hz) over the last 10 cycles of a run from a tank imbalance."""
    table = simulate(folder, name, coarse, fine, dith, vh, cycles)
    try:
        return oscillation(table)
    except edges.MeasurementError as error:
        raise SimulationError(f"{name}: no frequency at coarse {coarse} fine {fine} dith {dith} vh {vh}: {error}") from None


def ratios(steps):
    """Each bank bit's step over the step of the bit below it."""
    return [steps[bit] / steps[bit - 1] for bit in range(1, len(steps))]


def tuning_figures(low, high, fine_freqs, below, above, top, middle=16, fine_top=255, vh_step=0.2):
    """Bench figures from band ends (Hz, fine 0 and fine_top, every band), the middle band's fine
    codes 0, 1, 2 .. 128, the varactor runs vh_step apart and the top band with dither on."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or len(low) < 17 or len(fine_freqs) != 9:
        raise ValueError("need both ends of every band and the middle band at fine codes 0, 1, 2 .. 128")
    coarse_steps = [low[1 << bit] - low[0] for bit in range(5)]
    fine_steps = [frequency - fine_freqs[0] for frequency in fine_freqs[1:]]
    carries = [fine_steps[bit] - sum(fine_steps[:bit]) for bit in range(1, 8)]
    dither_step = top - high[-1]
    spans = high - low
    overlap = (high[:-1] - low[1:]) / np.minimum(spans[:-1], spans[1:])
    sense = bool(np.all(np.diff(low) > 0) and np.all(np.diff(high) > 0) and np.all(spans > 0)
                 and min(fine_steps) > 0 and min(carries) > 0 and dither_step > 0)
    figures = {
        "fmin_ghz": low[0] / 1e9,
        "fmax_ghz": top / 1e9,
        "overlap_frac": overlap.min(),
        "code_sense": int(sense),
        "kvp_mhz_per_v": (above - below) / vh_step / 1e6,
        "kf_mhz": spans[middle] / fine_top / 1e6,
    }
    figures.update({f"coarse_ratio_b{bit}": ratio for bit, ratio in enumerate(ratios(coarse_steps), 1)})
    figures.update({f"fine_ratio_b{bit}": ratio for bit, ratio in enumerate(ratios(fine_steps), 1)})
    figures["dither_mhz"] = dither_step / 1e6
    figures["coarse_step_mhz"] = np.diff(low).mean() / 1e6
    return figures
