"""The model bench: block parameters at the corner, then the loop model's transfer, ramps and calibration failure."""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import cpu, jitter, model, plots
from .edges import MeasurementError
from .ngspice import SimulationError, corner, work_folder

RATIOS = (32, 31)
KI = 3
FRACTION_LSB = 1 / 8192
JITTER_CORNER = "tt"
noise = jitter.noise


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def loop_figures(params, ratio, temp, sigma, bandwidth_hz, ki=KI):
    """k, hold pole, f_z over the closed-loop bandwidth at the measured rms error, and the slew margin.

    f_z = KI*(Kf/8192)*Kbb*fref / (2 pi Kvp pp_step/(1 - pp_pole)) with Kbb = sqrt(2/pi)/sigma. The slew
    margin is the integral path's slew at the smallest Kf over the range against the fastest drift of
    the oscillator at fixed codes over the 2 ms ramp."""
    fref = params["fref"]
    target = ratio * fref
    step = (model.at_temperature(params, "pp_step_pos", temp) + model.at_temperature(params, "pp_step_neg", temp)) / 2
    pole = model.at_temperature(params, "pp_pole", temp)
    kvp = model.at_temperature(params, "kvp", temp)
    k = kvp * step / (fref ** 2 * ratio)
    kbb = math.sqrt(2 / math.pi) / sigma
    kf = model.fine_gain(params, temp, target)
    fz = ki * kf * FRACTION_LSB * kbb * fref / (2 * math.pi * kvp * step / (1 - pole))
    coarse, fine, frac = model.preset(params, temp, ratio)
    temps = np.linspace(model.COLD, model.HOT, 166)
    drift = np.gradient([model.oscillator_hz(params, t, coarse, fine + frac / 256) for t in temps], temps)
    drift_rate = np.max(np.abs(drift)) * (model.HOT - model.COLD) / model.RAMP_SECONDS
    slew = ki * min(model.fine_gain(params, t, target) for t in temps) * FRACTION_LSB * fref
    return {"k": k, "k_memory": k / (1 - pole), "hold_pole": pole, "fz_over_fbw": fz / bandwidth_hz,
            "slew_margin": slew / drift_rate}


def jitter_decks(folder, params, temp, vdd):
    """The oscillator's kick and .noise runs and the pump's .noise run at the corner's temperature."""
    started = time.time()
    index = params["temps"].index(temp)
    oscillator = jitter.Oscillator(folder, temp, params["vcm"][index], params.measured["frequencies_hz"][index][0],
                                   params.measured["swing_v"][index])
    pump = jitter.Pump(folder, temp, vdd, params["vcm"][index])
    return oscillator, pump, time.time() - started


def jitter_report(folder, params, temp, sigmas, oscillator, pump, seconds, corner_name):
    """Print the jitter estimate at each ratio, each source's share, and plot the phase noise at N = 32."""
    figures = oscillator.figures()
    white, flicker = oscillator.groups()
    print(f"* jitter estimate at {temp:g} C: random jitter from the oscillator's sensitivity (kicks) and device noise "
          f"(.noise), pump and sampling noise and stated inputs, folded through the model's loop; an estimate, no noise "
          f"is simulated in transient. Its three decks took {seconds:.0f} s beside the model runs.")
    free = noise.phase_noise_dbc(1e6, noise.oscillator_time(1e6, oscillator.carrier, sum(oscillator.a_w.values()),
                                                             sum(oscillator.a_f.values())), oscillator.carrier)
    print(f"* oscillator (estimate): Gamma rms {figures['gamma_rms']:.3f}, mean {figures['gamma_mean']:+.3f}, "
          f"Gamma_eff rms {figures['gamma_eff_rms']:.3f} at i_n^2/df {figures['noise_peak']:.3g} A^2/Hz, q_max "
          f"{figures['q_max'] * 1e12:.3f} pC, 1/f^3 corner {figures['corner_hz'] / 1e3:.3g} kHz, free-running "
          f"L(1 MHz) {float(free):.1f} dBc/Hz at {oscillator.carrier / 1e9:.3f} GHz")
    total = sum(white.values())
    print("* oscillator white noise by part (estimate): " + ", ".join(
        f"{name} {100 * value / total:.1f} %" for name, value in sorted(white.items(), key=lambda item: -item[1])))
    print(f"* pump (estimate): up source {pump.current * 1e6:.1f} uA, output current noise "
          f"{float(pump.density(1e6)):.3g} A^2/Hz at 1 MHz and {float(pump.density(1e8)):.3g} at 100 MHz")
    print(f"* assumed inputs: reference {jitter.reference_level(fref=params['fref']):.1f} dBc/Hz flat "
          f"({jitter.REFERENCE_JITTER * 1e15:.0f} fs rms over {jitter.REFERENCE_BAND[0] / 1e3:g} kHz to "
          f"{jitter.REFERENCE_BAND[1] / 1e6:g} MHz), flop aperture {jitter.APERTURE * 1e12:g} ps rms, Cs "
          f"{jitter.SAMPLING_CAP * 1e12:g} pF, Ch {jitter.HOLD_CAP * 1e12:g} pF, pulse {jitter.PULSE_WIDTH * 1e12:g} ps")
    offsets = noise.offsets()
    for ratio in RATIOS:
        loop, step = jitter.loop_at(params, temp, ratio, sigmas[ratio])
        folded = noise.fold(offsets, jitter.sources(offsets, loop, oscillator, pump, step, temp))
        rms, shares = noise.jitter(offsets, folded)
        print(f"* jitter estimate, N = {ratio}, 10 kHz to 40 MHz, Kbb at sigma_e {sigmas[ratio] * 1e12:.3f} ps: shares "
              + ", ".join(f"{name} {100 * share:.1f} %" for name, share in shares.items()))
        say("jitter_ps", rms * 1e12)
        if ratio == 32:
            carrier = ratio * params["fref"]
            levels = {name: noise.phase_noise_dbc(offsets, density, carrier) for name, density in folded.items()}
            free_running = noise.phase_noise_dbc(offsets, noise.oscillator_time(
                offsets, carrier, sum(oscillator.a_w.values()), sum(oscillator.a_f.values())), carrier)
            plots.phase_noise(folder / "phase_noise.png", corner_name, offsets, levels,
                              noise.phase_noise_dbc(offsets, sum(folded.values()), carrier), free_running, rms * 1e12, carrier)


def bench(folder, params, temp, source, decks=None, corner_name=""):
    started = time.time()
    params_path = model.write_params(folder / "loop.params", params, comment=source)
    image = model.compile_model(folder)
    sigmas = {}
    for ratio in RATIOS:
        coarse, fine, frac = model.preset(params, temp, ratio)
        print(f"* N = {ratio} at {temp:g} C: preset band {coarse}, fine {fine} + {frac}/256", flush=True)
        sweeps = {}
        for amplitude in model.AMPLITUDES:
            points = model.transfer(folder, image, params_path, params, ratio, temp, amplitude, ki=KI)
            print("* " + " ".join(f"{fm / 1e6:.3g}:{20 * math.log10(gain):+.2f}" for fm, gain, _ in points) + " (MHz:dB)")
            bandwidth_hz, peaking_db, rms = model.transfer_figures(points)
            sweeps[amplitude] = (bandwidth_hz, rms)
            print(f"* transfer, N = {ratio}, modulation {amplitude * 1e12:g} ps")
            say("bw_mhz", bandwidth_hz / 1e6)
            say("peaking_db", peaking_db)
            say("rms_error_ps", rms * 1e12)

        def ramp(ends):
            return model.ramp(folder, image, params_path, ratio, *ends, ki=KI)

        def calfail(above):
            return model.calibration_failure(folder, image, params_path, params, ratio, temp, above)

        with ThreadPoolExecutor(model.JOBS) as pool:
            ramps = [pool.submit(ramp, ends) for ends in ((model.COLD, model.HOT), (model.HOT, model.COLD))]
            failures = [pool.submit(calfail, above) for above in (True, False)]
            ramps = [job.result() for job in ramps]
            failures = [job.result() for job in failures]
        for (start, end), (log, raised, low, high) in zip(((model.COLD, model.HOT), (model.HOT, model.COLD)), ramps):
            print(f"* ramp {start:g} -> {end:g} C, N = {ratio}: locked at cycle {model.locked_at(log)}, "
                  f"ramp from cycle {log.marks.get('ramp', log.marks.get('ramp_unlocked'))}")
            say("ramp_lol", raised)
            say("ramp_fine_min_pct", low)
            say("ramp_fine_max_pct", high)
        for above, flag in zip((True, False), failures):
            print(f"* reference {model.BEYOND_BANDS:.0%} {'above the top' if above else 'below the bottom'} band, N = {ratio}")
            say("calfail_flag", flag)
        bandwidth_hz, sigma = sweeps[min(model.AMPLITUDES)]
        sigmas[ratio] = sigma
        print(f"* loop figures at {temp:g} C, N = {ratio}, KI = {KI}, sigma_e {sigma * 1e12:.3f} ps from the "
              f"{min(model.AMPLITUDES) * 1e12:g} ps sweep")
        for name, value in loop_figures(params, ratio, temp, sigma, bandwidth_hz).items():
            say(name, value)
    print(f"* model runs took {time.time() - started:.0f} s")
    if decks is not None:
        jitter_report(folder, params, temp, sigmas, *decks.result(), corner_name)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wakto.modelbench",
                                     description="the loop model at the corner that signoff sets, or from a parameter file")
    parser.add_argument("--params", help="take the parameters from this file instead of measuring the blocks")
    parser.add_argument("--temp", type=float, help="die temperature of the transfer and calibration runs (C)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    cpu.RANK = cpu.LONG
    try:
        if arguments.params:
            if arguments.temp is None or not arguments.folder:
                parser.error("--params needs --temp and --folder")
            from pathlib import Path
            folder = Path(arguments.folder)
            folder.mkdir(parents=True, exist_ok=True)
            params, temp = model.read_params(arguments.params), arguments.temp
            source = f"from {arguments.params}"
            # a parameter file carries no corner: the jitter decks, which simulate the blocks, are left out
            name = vdd = None
        else:
            from . import blocks
            name, vdd, temp = corner()
            folder = work_folder()
            started = time.time()
            params = blocks.measure(folder / "blocks", temp)
            print(f"* block measurements at {name} took {time.time() - started:.0f} s")
            for line in blocks.report(params):
                print(line)
            source = f"measured on the schematic leaf cells at corner {name} by wakto.blocks"
        # The specification sets jitter at the typical corner alone: its decks run there, beside the model runs.
        if name == JITTER_CORNER:
            with ThreadPoolExecutor(1) as pool:
                decks = pool.submit(jitter_decks, folder / "jitter", params, temp, vdd)
                bench(folder, params, temp, source, decks, name)
        else:
            bench(folder, params, temp, source)
        cpu.report("model")
    except (SimulationError, MeasurementError, model.ModelError, noise.NoiseError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
