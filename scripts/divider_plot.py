"""Plot of one divider bench run: the tank stand-in, mc and the registered mcb, and fb, for both ratios.

usage: python3 scripts/divider_plot.py RUN OUT.png [--title TEXT]

RUN is one run folder of the divider bench as signoff sim leaves it (spec/divider/POINT, holding
run.sp and cells.spice) under a sim folder whose spice/.spiceinit loads the kit's models. The deck
is run again in a temporary folder with its waveforms written after the bench's own 'run'; the
plot shows the last four fb periods of N = 31. A missing folder, a deck without a .control 'run',
an ngspice error or a waveform without the nets is an error, and OUT is not written.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

NETS = ["v(clkp)-v(clkn)", "v(xd31.mc)", "v(xd31.xpre.mcb)", "v(fb31)", "v(xd32.mc)", "v(fb32)"]


class PlotError(Exception):
    pass


def spiceinit(run):
    """The .spiceinit of the sim folder that holds RUN (RUN/../../../spice/.spiceinit)."""
    path = run.parents[2] / "spice" / ".spiceinit"
    if not path.is_file():
        raise PlotError(f"no {path}: RUN must be a folder spec/divider/POINT of a signoff sim run")
    return path


def with_waveforms(deck):
    """The deck with a wrdata of NETS right after the first 'run' of its .control block."""
    lines = deck.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip().lower() == ".control")
        at = next(k for k in range(start, len(lines)) if lines[k].strip().lower() == "run")
    except StopIteration:
        raise PlotError("the deck has no .control block with a 'run' line") from None
    return "\n".join(lines[: at + 1] + ["wrdata wave.txt " + " ".join(NETS)] + lines[at + 1 :]) + "\n"


def simulate(run):
    deck = run / "run.sp"
    cells = run / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise PlotError(f"no {path}")
    init = spiceinit(run)
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        shutil.copy(cells, work / "cells.spice")
        shutil.copy(init, work / ".spiceinit")
        (work / "run.sp").write_text(with_waveforms(deck.read_text()))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(work)})
        if result.returncode != 0 or not (work / "wave.txt").is_file():
            raise PlotError(f"ngspice failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(work / "wave.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(NETS):
        raise PlotError(f"wave.txt holds {data.shape} values, not {2 * len(NETS)} columns")
    return data[:, 0], {net: data[:, 2 * k + 1] for k, net in enumerate(NETS)}


def window(time, fb, vdd, periods=4):
    """Start and stop of the last PERIODS rising-edge to rising-edge periods of fb."""
    rising = np.flatnonzero((fb[:-1] < vdd / 2) & (fb[1:] >= vdd / 2))
    if len(rising) < periods + 1:
        raise PlotError(f"fb has {len(rising)} rising edges, {periods + 1} needed")
    return time[rising[-1 - periods]], time[rising[-1]]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        time, wave = simulate(arguments.run)
        vdd = float(np.max(wave["v(fb31)"]))
        start, stop = window(time, wave["v(fb31)"], vdd)
    except (OSError, ValueError, PlotError) as error:
        print(f"divider_plot: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keep = (time >= start) & (time <= stop)
    t = time[keep] * 1e9
    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(t, wave["v(clkp)-v(clkn)"][keep], lw=0.5)
    axes[0].set_ylabel("tank (V)")
    for name, label in (("v(xd31.mc)", "mc, counter"), ("v(xd31.xpre.mcb)", "mcb, registered")):
        axes[1].plot(t, wave[name][keep], label=label)
    axes[1].set_ylabel("N = 31 (V)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[2].plot(t, wave["v(fb31)"][keep], label="fb, N = 31")
    axes[2].plot(t, wave["v(fb32)"][keep] + 1.3, label="fb, N = 32 (+1.3 V)")
    axes[2].set_ylabel("fb (V)")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper right", fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(arguments.title or str(arguments.run.name), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    print(f"divider_plot: {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
