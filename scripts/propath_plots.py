"""Plots of the proportional path's phases and charge transfer from the hand runs of scripts/propath_bench.sh."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path("/tmp/wakto_propath")
ICP = 160e-6  # A
CS = 0.40e-12  # F
SHARE = 2.0 / 3.0  # Cs / (Cs + Ch)
TRACES = ("ref", "phip", "phipe", "phit", "phitl", "phir", "vh", "vcm", "up", "dn")


def waveforms(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(TRACES):
        raise SystemExit(f"{path}: expected {len(TRACES)} traces")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(TRACES)}


def figures(log):
    out = {}
    for line in Path(log).read_text().splitlines():
        m = re.match(r"^(error|dvh)_(\w+?)_(ps|mv)\s*=\s*([-+0-9.eE]+)$", line.strip())
        if m:
            out.setdefault(m.group(2), {}).setdefault(m.group(1), float(m.group(4)))
    if "z0" not in out or len(out) < 3 or any(len(v) != 2 for v in out.values()):
        raise SystemExit(f"{log}: no transfer figures")
    return out


def plot_phases(run, target):
    t, v = waveforms(run / "phases.dat")
    start = 40.5e-9
    keep = (t >= start) & (t <= start + 8.5e-9)
    t_ns = (t[keep] - start) * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for row, name in enumerate(("ref", "phipe", "phip", "phit", "phitl", "phir")):
        top.plot(t_ns, v[name][keep] / v[name].max() + 1.3 * (5 - row), lw=1)
        top.text(-0.1, 1.3 * (5 - row) + 0.3, name, ha="right", fontsize=8)
    top.set_yticks([])
    top.set_title("Proportional-path phases at tt (cycle 5)", fontsize=9)
    bottom.plot(t_ns, (v["vh"][keep] - v["vcm"][keep]) * 1e3, lw=1)
    bottom.set_ylabel("vh - vcm (mV)", fontsize=8)
    bottom.set_xlabel("time (ns)", fontsize=8)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


def plot_transfer(run, target):
    rows = figures(run / "transfer.log")
    rest = rows["z0"]["dvh"]
    error = np.array([r["error"] for r in rows.values()])
    step = np.array([r["dvh"] - rest for r in rows.values()])
    order = np.argsort(error)
    fig, ax = plt.subplots(figsize=(5, 3.5))
    ax.plot(error[order], step[order], "o-", label="schematic, tt")
    line = np.array([-320.0, 320.0])
    ax.plot(line, ICP * line * 1e-12 / CS * SHARE * 1e3, "--", label="Icp e / Cs x Cs/(Cs+Ch)")
    ax.set_xlabel("phase error (ps)", fontsize=8)
    ax.set_ylabel("hold-node step (mV)", fontsize=8)
    ax.set_title("Charge transfer against phase error", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


def main():
    target = ROOT / "docs" / "plots"
    target.mkdir(parents=True, exist_ok=True)
    plot_phases(RUNS / "phases-tt", target / "propath_phases_tt.png")
    plot_transfer(RUNS / "transfer-tt", target / "propath_transfer_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
