"""Tuning bench of the oscillator level: bands, fine bank, varactor and output duty at one corner."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from wakto import cpu, edges, tank
from wakto.ngspice import SimulationError, corner, work_folder

# 16 cycles, the last 10 measured: the tank starts near its final swing, and a 30-cycle run moves
# the frequency by 0.04 % and a fine step by under 1 %, while 75 decks of 30 cycles overrun the
# bench's time.
CYCLES = 16
MIDDLE = 16
FINE_TOP = 255
# ngspice runs at once, one thread each
PROCESSES = 4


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

    def run(job):
        label, coarse, fine, dith, vh = job
        table = tank.simulate(folder, label, coarse, fine, dith, vh, CYCLES)
        return tank.oscillation(table), table

    # EVERY DECK: BANDS AT BOTH FINE ENDS, FINE BITS IN THE MIDDLE BAND, VARACTOR AND DITHER
    fine_codes = [0] + [1 << bit for bit in range(8)]
    jobs = [(f"c{band}_f{fine}", band, fine, 0, tank.VCM) for band in range(32) for fine in (0, FINE_TOP)]
    jobs += [(f"c{MIDDLE}_f{code}", MIDDLE, code, 0, tank.VCM) for code in fine_codes[1:]]
    jobs += [(f"c{MIDDLE}_f128_vl", MIDDLE, 128, 0, tank.VCM - 0.1), (f"c{MIDDLE}_f128_vh", MIDDLE, 128, 0, tank.VCM + 0.1),
             (f"c31_f{FINE_TOP}_d1", 31, FINE_TOP, 1, tank.VCM)]
    with ThreadPoolExecutor(PROCESSES) as pool:
        try:
            results = list(pool.map(run, jobs))
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    runs = len(results)

    bands = results[:64]
    low = np.array([frequency for frequency, _ in bands[0::2]])
    high = np.array([frequency for frequency, _ in bands[1::2]])
    swings = [tank.swing(table) for _, table in bands]
    fine_freqs = [low[MIDDLE]] + [frequency for frequency, _ in results[64:72]]
    centre_table = results[71][1]
    (below, _), (above, _), (top, _) = results[72:75]

    # FIGURES
    figures = tank.tuning_figures(low, high, fine_freqs, below, above, top, MIDDLE, FINE_TOP)
    figures["clk_duty_pct"] = tank.duty(centre_table, vdd)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"swing_min_v = {min(swings):.3f}")
    print(f"vco_mw = {tank.current(centre_table, 'vcore') * vdd * 1e3:.3f}")
    print(f"outbuf_mw = {tank.current(centre_table, 'vbuf') * vdd * 1e3:.3f}")
    print(f"bias_mw = {tank.current(centre_table, 'vbias') * vdd * 1e3:.3f}")
    print(f"tail_ua = {-tank.current(centre_table, 'vitail') * 1e6:.2f}")

    plot(folder / "tuning.png", low, high, fine_codes, fine_freqs, name)
    print(f"tank: {runs} decks of {CYCLES} cycles in {time.time() - started:.0f} s", file=sys.stderr)
    cpu.report("tank")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, edges.MeasurementError) as error:
        sys.exit(f"tank: {error}")
