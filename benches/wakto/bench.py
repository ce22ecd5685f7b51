"""The spe and loop benches: block measurements at the corner, the settling run, the ten-cycle run and the model beside them."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import blocks, controller, cpu, edges, model, oscfit, plots, settle, tencycle
from .ngspice import SimulationError, corner, work_folder

PLANTED = {32: 100e-12, 31: -100e-12}
STEP = 0.2e-9
LAST_CYCLES = 100
# The lock windows run from the start of tracking, so the flag can set four 16-cycle windows after
# the step has settled, inside the 256-cycle acquisition phase, and the run ends LAST_CYCLES cycles
# after it. SETTLING_CYCLES bounds a run in which lock does not last: four windows after the
# acquisition phase, which ends at edge 258, end at edge 322, and one more window is spare.
# A 64-cycle acquisition (LOOP.acq = 1) with a stop 102 cycles after the flag was tried and not
# kept: at tt the flag of N = 32 had not risen after 340 cycles (doc/notes/ci-time.md).
SETTLING_CYCLES = 340
# The spe bench reads where the locked loop rests: the bang-bang flop's half-early point. It starts
# at the rest code with no phase step, pulls in with the x64 steps of a 64-cycle acquisition at KI 6
# (0.047 code a cycle, so that a mismatch sample's rest two codes away is reached in 40 cycles),
# tracks at KI 63 from edge 40, where the write of a 4-cycle acquisition ends the pull, and ends
# once the integral path's mean code over a whole limit cycle stays within 0.02 code of the cycle
# before's; the balance is the mean error over those two limit cycles.
SPE_SCHEDULE = {"start": "rest", "ki": 6, "acquisition": 64, "late_ki": 63, "late_acquisition": 4, "late_edge": 40}
SPE_MONITOR = {"MIN_CYCLE": 8, "TOLERANCE": 164}
SPE_CYCLES = 400
# The spe_convergence bench, run by hand at a corner: the same balance from the fit's code, with
# no pull (KI 63 from edge 6), after the product's 256-cycle acquisition at its KI of 3, and at KI 32.
SPE_VARIANTS = {
    "bench": SPE_SCHEDULE,
    "code0": {**SPE_SCHEDULE, "start": "code0"},
    "no_pull": {"start": "rest", "ki": 0, "acquisition": 4, "late_ki": 63, "late_acquisition": 4, "late_edge": 6},
    "acquisition256": {**SPE_SCHEDULE, "ki": 3, "acquisition": 256, "late_edge": 260},
    "ki32": {**SPE_SCHEDULE, "late_ki": 32},
}
SPE_VARIANT_CYCLES = 600
TEN_CYCLES = 10
PROPATH_NAMES = ("pp_step_pos", "pp_step_neg", "pp_offset", "pp_clip", "pp_pole")


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fits(folder, ratios, vcm):
    """The oscillator fitted for each ratio, side by side (one ngspice thread each), from end bands
    measured once for all ratios."""
    end_bands = oscfit.ends(folder, vcm, "fit")
    with ThreadPoolExecutor(len(ratios)) as pool:
        return dict(zip(ratios, pool.map(lambda ratio: oscfit.fit(folder, ratio, vcm, end_bands=end_bands), ratios)))


def report_fit(fit):
    print(f"* N = {fit.ratio}: vcm {fit.vcm:.4f} V, band {fit.coarse}, fine {fit.code0:.3f}, Kf {fit.kf / 1e6:.4f} MHz, "
          f"Kvp {fit.kvp / 1e6:.2f} MHz/V, curvature {fit.kvp2 / 1e6:.2f} MHz/V^2")


def spe_rest(folder, temp, vdd, fit):
    """The rest code of the spe bench's oscillator and vh's rest from vcm, from the proportional path's
    zero-error deck at the corner's temperature."""
    level = blocks.propath_rest(blocks.folder_for(folder / "rest", temp), temp, vdd, fit.vcm)
    return settle.rest_code(fit.code0, fit.kf, fit.kvp, level, 0.0), level


def spe_balance(folder, name, fit, vdd, code, schedule, cycles, slots=None):
    """One balance run: (balance, spread over its two limit cycles, cycles run) for a schedule of
    SPE_SCHEDULE's keys, started at code."""
    monitor = {"START": schedule["late_edge"] + 2, **SPE_MONITOR}
    table, _, errors = settle.simulate(folder, name, fit, vdd, start_error=0.0, cycles=cycles, slots=slots, code=code,
                                       loop_write=controller.loop_word(schedule["ki"], schedule["acquisition"]),
                                       late_loop=controller.loop_word(schedule["late_ki"], schedule["late_acquisition"]),
                                       late_edge=schedule["late_edge"], monitor=monitor)
    balance, spread, span = settle.balance_at_rest(table, errors, vdd, cycles)
    return balance, spread, span, len(errors)


def describe(schedule):
    return (f"start at the {'rest code' if schedule['start'] == 'rest' else 'fit code'}, {schedule['acquisition']}-cycle "
            f"acquisition at KI {schedule['ki']}, KI {schedule['late_ki']} from edge {schedule['late_edge']} with a "
            f"{schedule['late_acquisition']}-cycle acquisition written")


def spe(folder, vdd, temp, variants=None):
    started = time.time()
    fit = oscfit.gains(folder, 32, oscfit.vcm_level(folder))
    report_fit(fit)
    code, level = spe_rest(folder, temp, vdd, fit)
    print(f"* rest code {code:.4f} from code {fit.code0:.3f}, vh resting {level * 1e3:+.3f} mV from vcm at zero error", flush=True)
    if variants is None:
        print(f"* {describe(SPE_SCHEDULE)}", flush=True)
        balance, spread, span, ran = spe_balance(folder, "spe32", fit, vdd, code, SPE_SCHEDULE, SPE_CYCLES)
        print(f"* balance over the last two limit cycles, {span} reference cycles; the run ended after {ran} cycles")
        say("phase_error_ps", balance * 1e12)
        say("phase_spread_ps", spread * 1e12)
        say("balance_cycles", ran)
    else:
        def one(item):
            tag, schedule = item
            return spe_balance(folder, f"spe32_{tag}", fit, vdd, code if schedule["start"] == "rest" else fit.code0,
                               schedule, SPE_VARIANT_CYCLES)

        with ThreadPoolExecutor(len(variants)) as pool:
            results = list(pool.map(one, variants.items()))
        for (tag, schedule), (balance, spread, span, ran) in zip(variants.items(), results):
            print(f"* {tag}: {describe(schedule)}; ended after {ran} cycles, two limit cycles of {span}")
            say(f"{tag}_phase_error_ps", balance * 1e12)
            say(f"{tag}_phase_spread_ps", spread * 1e12)
            say(f"{tag}_balance_cycles", ran)
        balances = [balance for balance, *_ in results]
        say("largest_difference_ps", (max(balances) - min(balances)) * 1e12)
    print(f"* spe bench took {time.time() - started:.0f} s")


# THE MODEL BESIDE THE TRANSISTORS

def propath_parameters(folder, temp, vdd, fit, slots):
    """The proportional path's model parameters at the corner's temperature, from the block decks.

    The decks hold the varactor's gates at their bias with no tank swing, as the settling deck that
    the model is compared with does (doc/notes/loop-model-varactor-swing.md)."""
    work = blocks.folder_for(folder / "model", temp)

    def part(large):
        with slots:
            return blocks.propath_run(work, temp, vdd, fit.vcm, None, large)

    with ThreadPoolExecutor(2) as pool:
        small, large = pool.map(part, (False, True))
    return blocks.propath_figures(small, large, temp)


def model_parameters(fit, propath, temp):
    """The model's parameters for one ratio: the settling run's oscillator fit and the proportional path,
    both at the corner, held flat over the three temperatures."""
    osc_a, osc_b, osc_c = fit.inverse_square()
    flat = {"vcm": fit.vcm, "osc_a": osc_a, "osc_b": osc_b, "osc_c": osc_c, "kvp": fit.kvp, "kvp2": fit.kvp2,
            **{name: propath[name] for name in PROPATH_NAMES}}
    return {"temps": list(blocks.temperatures(temp)), "fref": oscfit.REFERENCE_HZ, "bb_offset": 0.0,
            **{name: [value] * 3 for name, value in flat.items()}}


def model_runs(folder, found, propath, temp, settling_cycles, rest):
    """Step responses of the model for each ratio: the settling run's step and the ten-cycle start."""
    work = folder / "model"
    image = model.compile_model(work)
    acq = controller.ACQ_CYCLES[settle.ACQUISITION]
    runs = {}
    for ratio, fit in found.items():
        params = model_parameters(fit, propath, temp)
        path = model.write_params(work / f"loop{ratio}.params", params, f"loop bench, N = {ratio}, {temp:g} C")
        # The settling run starts at the rest code; the ten-cycle run at the code on frequency with vh at
        # vcm, as the transistor run's aim puts it (its aim runs hold vh at vcm).
        codes = (fit.coarse, *controller.fine_registers(rest[ratio]))
        step = model.step(work, image, path, params, ratio, temp, STEP, settling_cycles, codes, settle.KI, acq, f"step{ratio}")
        codes = (fit.coarse, *controller.fine_registers(fit.code0))
        ten = model.step(work, image, path, params, ratio, temp, PLANTED[ratio], TEN_CYCLES, codes, settle.KI, acq, f"ten{ratio}")
        runs[ratio] = step, ten
    return runs


def loop(folder, vdd, name, temp):
    started = time.time()
    found = fits(folder, [32, 31], oscfit.vcm_level(folder))
    for fit in found.values():
        report_fit(fit)
    chain = cpu.ranked(cpu.CHAIN)

    def rest(ratio, propath):
        fit = found[ratio]
        return settle.rest_code(fit.code0, fit.kf, fit.kvp, propath["pp_offset"], propath["pp_pole"])

    def settling(ratio, propath_job):
        # The settling run starts where the loop rests, which the proportional path's block decks give.
        # It ends LAST_CYCLES reference cycles after lock sets (lock_hold_cosim), so that the cycles
        # it judges are all in lock, or at SETTLING_CYCLES if lock never lasts that long.
        return settle.simulate(folder, f"settle{ratio}", found[ratio], vdd, STEP, SETTLING_CYCLES, chain,
                               code=rest(ratio, propath_job.result()), hold=LAST_CYCLES)

    def ten(ratio):
        return tencycle.simulate(folder, f"ten{ratio}", found[ratio], ratio == 31, vdd, PLANTED[ratio], TEN_CYCLES, chain)

    # Both chains of each ratio side by side; their runs take the machine's free slots first.
    with ThreadPoolExecutor(5) as pool:
        ten_cycle = {ratio: pool.submit(ten, ratio) for ratio in (32, 31)}
        propath_job = pool.submit(propath_parameters, folder, temp, vdd, found[32], chain)
        settling_run = {ratio: pool.submit(settling, ratio, propath_job) for ratio in (32, 31)}
        settled = {ratio: job.result() for ratio, job in settling_run.items()}
        transistors = {ratio: job.result() for ratio, job in ten_cycle.items()}
        propath = propath_job.result()

    rests = {ratio: rest(ratio, propath) for ratio in (32, 31)}
    print(f"* settling run: the controller in TRACK from the rest code (fit code0 less Kvp x pp_offset / (1 - pp_pole) / Kf: "
          + ", ".join(f"N = {ratio} {found[ratio].code0:.3f} -> {rests[ratio]:.3f}" for ratio in (32, 31))
          + f"), with the product's {settle.ACQUISITION}-cycle acquisition "
          f"and {settle.LOCK_WINDOW}-cycle lock windows written through its register port; "
          f"reference step of {STEP * 1e12:.0f} ps at its edge {settle.STEP_EDGE}; the run ends {LAST_CYCLES} "
          f"cycles after lock sets, or at {SETTLING_CYCLES} cycles")
    for ratio in (32, 31):
        table, reference, errors = settled[ratio]
        rose = settle.lock_cycle(reference, table, vdd)
        print(f"* settling run N = {ratio}: {len(errors)} cycles, error after the step {errors[settle.STEP_EDGE] * 1e12:.1f} ps, "
              f"locked {'from reference edge ' + str(rose) if rose is not None else 'never'}")
        say("residual_ps", settle.residual(errors, LAST_CYCLES) * 1e12)
        say("balance_ps", settle.balance(errors, LAST_CYCLES) * 1e12)
        say("lock_flag", settle.lock_flag(table, vdd))
    for ratio in (32, 31):
        figures = transistors[ratio][0]
        print(f"* ten-cycle run N = {ratio}, planted {PLANTED[ratio] * 1e12:+.0f} ps")
        for key in ("count_error", "correction_sign", "power_mw", "open_drift_ps", "preset_code",
                    "initial_error_ps", "final_error_ps", "open_initial_error_ps", "open_final_error_ps"):
            say(key, figures[key])

    print(f"* model: oscillator from each ratio's fit, proportional path at {temp:g} C from the block decks: "
          + ", ".join(f"{key} {propath[key]:.4g}" for key in PROPATH_NAMES))
    steps = {ratio: errors[settle.STEP_EDGE:] for ratio, (_, _, errors) in settled.items()}
    modelled = model_runs(folder, found, propath, temp, min(len(step) for step in steps.values()), rests)
    for ratio in (32, 31):
        model_step, model_ten = modelled[ratio]
        transistor = transistors[ratio][0]["tencycle_correction_ps"]
        # The model's open loop holds the planted error: its oscillator runs at N x fref from the preset.
        modelled_correction = (PLANTED[ratio] - model_ten[-1]) * 1e12
        print(f"* model N = {ratio}: step response against the settling run's, ten-cycle start against the transistor run")
        say("model_error_pct", model.model_error_pct(steps[ratio], model_step, STEP))
        say("tencycle_correction_ps", transistor)
        say("model_tencycle_correction_ps", modelled_correction)
        say("tencycle_model_pct", tencycle.model_share_pct(transistor, modelled_correction))
    plots.lock_transient(folder / "lock.png", name, settled, transistors, {ratio: runs[0] for ratio, runs in modelled.items()},
                         settle.STEP_EDGE)
    print(f"* loop bench took {time.time() - started:.0f} s")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("spe", "spe_convergence", "loop"):
        print("usage: python3 -m wakto.bench spe|spe_convergence|loop (run through signoff, which sets the corner)",
              file=sys.stderr)
        return 2
    # Every run of the loop bench belongs to its chains, the fits that start them too.
    cpu.RANK = cpu.CHAIN if argv[0] == "loop" else cpu.LONG
    try:
        name, vdd, temp = corner()
        folder = work_folder()
        if argv[0] == "spe":
            spe(folder, vdd, temp)
        elif argv[0] == "spe_convergence":
            spe(folder, vdd, temp, SPE_VARIANTS)
        else:
            loop(folder, vdd, name, temp)
        cpu.report(argv[0])
    except (SimulationError, edges.MeasurementError, model.ModelError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
