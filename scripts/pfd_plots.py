"""Plots of the pfd transfer and the bbflop balance with mismatch from the logs of signoff sim."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")


def widths(log):
    rows = []
    for line in Path(log).read_text().splitlines():
        m = re.match(r"^(-?\d+) ([\d.]+) ([\d.]+)$", line.strip())
        if m:
            rows.append(tuple(float(x) for x in m.groups()))
    if len(rows) < 5:
        raise SystemExit(f"{log}: no width table")
    return rows


def figures(log):
    text = Path(log).read_text()
    out = {}
    for name in ("threshold_ps", "pfd_zero_ps", "offset_ps"):
        m = re.search(rf"^{name} = (\S+)", text, re.M)
        if not m:
            return None
        out[name] = float(m.group(1))
    return out


def main(pfd_runs, mismatch_run):
    target = ROOT / "docs" / "plots"
    target.mkdir(parents=True, exist_ok=True)

    # PFD TRANSFER
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C3", "C2")):
        rows = widths(Path(pfd_runs.format(corner=corner)) / "run.log")
        skew = [r[0] for r in rows]
        left.plot(skew, [r[1] - r[2] for r in rows], marker=".", color=colour, label=corner)
        right.plot(skew, [r[1] for r in rows], marker=".", color=colour, label=f"up {corner}")
        right.plot(skew, [r[2] for r in rows], marker=".", color=colour, linestyle="--",
                   label=f"dn {corner}")
    left.set_xlabel("skew fb - ref (ps)")
    left.set_ylabel("up - dn width (ps)")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("skew fb - ref (ps)")
    right.set_ylabel("pulse width (ps)")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(target / "pfd_transfer.png")

    # BALANCE WITH MISMATCH
    samples = [f for f in (figures(p) for p in sorted(Path(mismatch_run).glob("tt_sample_*/run.log"))) if f]
    if not samples:
        raise SystemExit(f"{mismatch_run}: no mismatch samples")
    fig, axis = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    axis.scatter([s["pfd_zero_ps"] for s in samples], [s["threshold_ps"] for s in samples], s=14)
    axis.plot([-10, 10], [-10, 10], color="grey", linewidth=0.8)
    axis.set_xlabel("pfd zero (ps)")
    axis.set_ylabel("bbflop threshold (ps)")
    axis.set_title(f"tt, {len(samples)} mismatch samples", fontsize=9)
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(target / "bbflop_mismatch.png")
    return 0


if __name__ == "__main__":
    # signoff sim signoff/wakto.toml pfd --corner C, and bbflop --corner tt --samples 10, leave these
    runs = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build/signoff/wakto.sim.pfd/spec/pfd/{corner}")
    mismatch = sys.argv[2] if len(sys.argv) > 2 else str(ROOT / "build/signoff/wakto.sim.bbflop/spec/bbflop")
    sys.exit(main(runs, mismatch))
