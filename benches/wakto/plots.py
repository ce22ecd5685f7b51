"""Small PNG plots of the benches' runs."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def lock_transient(path, corner, settled, transistors, models=None, step_edge=0):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=80)
    for ratio, (table, reference, errors) in settled.items():
        top.plot(range(len(errors)), errors * 1e12, label=f"settling run, N = {ratio}")
    for ratio, errors in (models or {}).items():
        top.plot(range(step_edge, step_edge + len(errors)), errors * 1e12, "--", label=f"model, N = {ratio}")
    for ratio, (_, _, closed, open_errors) in transistors.items():
        bottom.plot(closed * 1e12, "o-", label=f"transistors, N = {ratio}")
        bottom.plot(open_errors * 1e12, "x--", label=f"open loop, N = {ratio}")
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Lock transient at {corner} (schematic)")
    bottom.set_xlabel("reference cycle")
    bottom.set_ylabel("fb - ref (ps)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def phase_noise(path, corner, offsets, levels, total, free_running, jitter_ps, carrier):
    """Phase noise by source at the output (dBc/Hz), each an estimate, with the free-running oscillator."""
    figure, axes = plt.subplots(figsize=(7.5, 4), dpi=80)
    for name, level in levels.items():
        axes.semilogx(offsets, level, label=name, linewidth=1)
    axes.semilogx(offsets, total, "k", label=f"total (estimate, {jitter_ps:.2f} ps rms)", linewidth=2)
    axes.semilogx(offsets, free_running, "k:", label="oscillator, free running", linewidth=1)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-180, min(total) - 40), max(max(total), max(free_running[offsets >= 1e5])) + 10)
    axes.set_title(f"Phase noise by source at {carrier / 1e9:.3f} GHz, {corner} (estimate, model)", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
