"""Tuning bench of the oscillator level: bands, fine bank, varactor and output duty at one corner."""

import sys
import time

import numpy as np

from wakto import edges, tank
from wakto.ngspice import SimulationError, corner, work_folder

# 16 cycles, the last 10 measured: the tank starts near its final swing, and a 30-cycle run moves
# the frequency by 0.04 % and a fine step by under 1 %, while 75 decks of 30 cycles overrun the
# bench's time.
CYCLES = 16
MIDDLE = 16
FINE_TOP = 255


def plot(path, low, high, fine_codes, fine_freqs, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.axhspan(3.86, 4.04, color="0.9", label="3.86..4.04 GHz")
    for band in range(len(low)):
        axes.plot([0, FINE_TOP], [low[band] / 1e9, high[band] / 1e9], color="C0", linewidth=0.8)
    axes.plot(fine_codes, np.array(fine_freqs) / 1e9, "o", color="C1", markersize=3, label=f"band {MIDDLE}, single bits")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands 0..31 at {name}")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    folder = work_folder()
    name, vdd, _ = corner()
    started = time.time()
    runs = 0

    def run(label, coarse, fine, dith=0, vh=tank.VCM):
        nonlocal runs
        runs += 1
        table = tank.simulate(folder, label, coarse, fine, dith, vh, CYCLES)
        return tank.oscillation(table), table

    # BANDS AT BOTH FINE ENDS
    low, high, swings = [], [], []
    for band in range(32):
        frequency, table = run(f"c{band}_f0", band, 0)
        low.append(frequency)
        swings.append(tank.swing(table))
        frequency, table = run(f"c{band}_f{FINE_TOP}", band, FINE_TOP)
        high.append(frequency)
        swings.append(tank.swing(table))
    low, high = np.array(low), np.array(high)

    # FINE BITS IN THE MIDDLE BAND
    fine_codes = [0] + [1 << bit for bit in range(8)]
    fine_freqs = [low[MIDDLE]]
    for code in fine_codes[1:]:
        frequency, table = run(f"c{MIDDLE}_f{code}", MIDDLE, code)
        fine_freqs.append(frequency)
    centre_table = table

    # VARACTOR AND DITHER
    below, _ = run(f"c{MIDDLE}_f128_vl", MIDDLE, 128, vh=tank.VCM - 0.1)
    above, _ = run(f"c{MIDDLE}_f128_vh", MIDDLE, 128, vh=tank.VCM + 0.1)
    top, _ = run(f"c31_f{FINE_TOP}_d1", 31, FINE_TOP, dith=1)

    # FIGURES
    figures = tank.tuning_figures(low, high, fine_freqs, below, above, top, MIDDLE, FINE_TOP)
    figures["clk_duty_pct"] = tank.duty(centre_table, vdd)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"swing_min_v = {min(swings):.3f}")
    print(f"vco_mw = {tank.current(centre_table, 'vcore') * vdd * 1e3:.3f}")
    print(f"outbuf_mw = {tank.current(centre_table, 'vbuf') * vdd * 1e3:.3f}")

    plot(folder / "tuning.png", low, high, fine_codes, fine_freqs, name)
    print(f"tank: {runs} decks of {CYCLES} cycles in {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, edges.MeasurementError) as error:
        sys.exit(f"tank: {error}")
