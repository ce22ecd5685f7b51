"""Transient decks of the oscillator level and its frequency at a set of codes."""

import os
from pathlib import Path

from . import edges
from .ngspice import SimulationError, read_table, run

VCM = 0.6
STEP = 5e-12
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


def deck(coarse, fine, dith, vh, cycles=30, data="tank.txt"):
    """Deck body: the vco level with its loads, started from a tank imbalance, run for about cycles periods."""
    levels = bits(coarse, 5, "coarse") + bits(fine, 8, "fine") + bits(dith, 1, "dither")
    names = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(8)] + ["dith"]
    drivers = "\n".join(f"xd{name} {name} {'vdd' if level else '0'} vdd 0 sg13g2_buf_1" for name, level in zip(names, levels))
    stop = cycles * PERIOD_GUESS
    return f"""\
.include "{stdcells()}"
.options method=trap

* SUPPLIES
* The core, the output buffer and the rest have their own sources so that each power is read alone.
vsup vdd 0 {{vdd}}
vcore vddc 0 {{vdd}}
vbuf vddo 0 {{vdd}}

* BIAS
* A 100 uA source stands for the bias block's tail reference; vh comes through the hold node's
* impedance (its switch resistance and 0.2 pF).
iref vddc itail 100u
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
* The output buffer drives 100 fF and a kit inverter; two kit inverters and 5 fF a side stand for
* the prescaler's input.
xbuf tankp tankn clk_out vddo 0 outbuf
cclk clk_out 0 100f
xclk clk_next clk_out vdd 0 sg13g2_inv_1
xpsp psp tankp vdd 0 sg13g2_inv_2
xpsn psn tankn vdd 0 sg13g2_inv_2
cpsp tankp 0 5f
cpsn tankn 0 5f
cnext clk_next 0 2f
cpso psp 0 2f
cpsn2 psn 0 2f

* START
.ic v(tankp)={VCM + 0.3:.2f} v(tankn)={VCM - 0.3:.2f}
.tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}
.save v(tankp) v(tankn) v(clk_out) i(vcore) i(vbuf)
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(tankp) v(tankn) v(clk_out) i(vcore) i(vbuf)
.endc
"""


def simulate(folder, name, coarse, fine, dith, vh, cycles=30):
    """Run one deck and return its waveform table."""
    folder = Path(folder)
    data = f"{name}.txt"
    run(folder, name, deck(coarse, fine, dith, vh, cycles, data), levels=("vco",))
    return read_table(folder / data)


def frequency(folder, name, coarse, fine, dith, vh):
    """Oscillation frequency (Hz) over the last 10 cycles of a run from a tank imbalance."""
    table = simulate(folder, name, coarse, fine, dith, vh)
    try:
        return edges.frequency(table["time"], table["v(tankp)"] - table["v(tankn)"], 0.0, cycles=10)
    except edges.MeasurementError as error:
        raise SimulationError(f"{name}: no frequency at coarse {coarse} fine {fine} dith {dith} vh {vh}: {error}") from None
