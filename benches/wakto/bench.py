"""The spe and loop benches: block measurements at the corner, the settling run and the ten-cycle run."""

import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from . import edges, oscfit, plots, settle, tencycle
from .ngspice import SimulationError, corner, work_folder

PLANTED = {32: 100e-12, 31: -100e-12}
LAST_CYCLES = 100
SETTLING_CYCLES = 150
# ngspice runs at once, one thread each; 4 in CI, lowered while other benches share the machine.
PROCESSES = 3


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fits(folder, ratios, vcm):
    """The oscillator fitted for each ratio, side by side (one ngspice thread each)."""
    with ThreadPoolExecutor(len(ratios)) as pool:
        return dict(zip(ratios, pool.map(lambda ratio: oscfit.fit(folder, ratio, vcm), ratios)))


def report_fit(fit):
    print(f"* N = {fit.ratio}: vcm {fit.vcm:.4f} V, band {fit.coarse}, fine {fit.code0:.3f}, Kf {fit.kf / 1e6:.4f} MHz, "
          f"Kvp {fit.kvp / 1e6:.2f} MHz/V, curvature {fit.kvp2 / 1e6:.2f} MHz/V^2")


def spe(folder, vdd):
    fit = oscfit.gains(folder, 32, oscfit.vcm_level(folder))
    report_fit(fit)
    _, _, errors = settle.simulate(folder, "spe32", fit, vdd, start_error=0.05e-9, cycles=SETTLING_CYCLES)
    say("phase_error_ps", settle.balance(errors, LAST_CYCLES) * 1e12)
    say("phase_spread_ps", float(errors[-LAST_CYCLES:].std()) * 1e12)


def loop(folder, vdd, name):
    started = time.time()
    found = fits(folder, [32, 31], oscfit.vcm_level(folder))
    for fit in found.values():
        report_fit(fit)

    slots = threading.BoundedSemaphore(PROCESSES)

    def settling(ratio):
        return settle.simulate(folder, f"settle{ratio}", found[ratio], vdd, cycles=SETTLING_CYCLES, slots=slots)

    def ten(ratio):
        return tencycle.simulate(folder, f"ten{ratio}", found[ratio], ratio == 31, vdd, PLANTED[ratio], slots=slots)

    # The ten-cycle chains are the longest and take their slots first.
    with ThreadPoolExecutor(4) as pool:
        ten_cycle = {ratio: pool.submit(ten, ratio) for ratio in (32, 31)}
        settling_run = {ratio: pool.submit(settling, ratio) for ratio in (32, 31)}
        settled = {ratio: job.result() for ratio, job in settling_run.items()}
        transistors = {ratio: job.result() for ratio, job in ten_cycle.items()}
    for ratio in (32, 31):
        table, reference, errors = settled[ratio]
        print(f"* settling run N = {ratio}: {len(errors)} cycles, first error {errors[0] * 1e12:.1f} ps")
        say("residual_ps", settle.residual(errors, LAST_CYCLES) * 1e12)
        say("balance_ps", settle.balance(errors, LAST_CYCLES) * 1e12)
    for ratio in (32, 31):
        figures = transistors[ratio][0]
        print(f"* ten-cycle run N = {ratio}, planted {PLANTED[ratio] * 1e12:+.0f} ps")
        for key in ("count_error", "correction_sign", "power_mw", "open_drift_ps", "tencycle_correction_ps", "preset_code",
                    "initial_error_ps", "final_error_ps", "open_initial_error_ps", "open_final_error_ps"):
            say(key, figures[key])
    plots.lock_transient(folder / "lock.png", name, settled, transistors)
    print(f"* loop bench took {time.time() - started:.0f} s")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("spe", "loop"):
        print("usage: python3 -m wakto.bench spe|loop (run through signoff, which sets the corner)", file=sys.stderr)
        return 2
    try:
        name, vdd, _ = corner()
        folder = work_folder()
        (spe if argv[0] == "spe" else lambda f, v: loop(f, v, name))(folder, vdd)
    except (SimulationError, edges.MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
