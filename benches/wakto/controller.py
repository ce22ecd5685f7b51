"""The integral path in the decks: Icarus through d_cosim, its outputs buffered by kit cells."""

import subprocess
from pathlib import Path

from .ngspice import ROOT, SimulationError

SOURCES = ["rtl/integral_path.sv", "rtl/integral_cosim.sv"]
FRACTION_BITS = 13


def preset_word(code):
    """The accumulator word for a fine code with fraction; 8 integer and 13 fraction bits, saturating."""
    word = round(code * 2 ** FRACTION_BITS)
    if not 0 <= word < 2 ** 21:
        raise SimulationError(f"fine code {code:.3f} lies outside the accumulator's 0..256")
    return word


def compile_controller(folder, code, ki=3, acq_cycles=0):
    """Build the controller for one run, with its preset, in the run's own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "integral.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "integral_cosim",
               f"-Pintegral_cosim.PRESET={preset_word(code)}", f"-Pintegral_cosim.KI={ki}",
               f"-Pintegral_cosim.ACQ_CYCLES={acq_cycles}", *[str(ROOT / source) for source in SOURCES]]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise SimulationError("iverilog is not on PATH") from None
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return target


def reset_lines(supply):
    """The controller's reset: low for the first nanosecond, through a kit buffer."""
    return f"vrst rst_src 0 pwl(0 0 1n 0 1.1n {{vdd}})\nxrst_buf rst_n rst_src {supply} 0 sg13g2_buf_1\n"


def lines(vvp, clock, early, reset, outputs):
    """Deck lines: adc bridges on clock, reset and early, the controller, dac bridges into kit buffers.

    outputs names the nine buffered nets, fine bits 0..7 then dith."""
    if len(outputs) != 9:
        raise SimulationError("the controller drives nine nets: f0..f7 and dith")
    # d_cosim takes each vector most significant bit first: in[2:0] = {early, rst_n, clk}, out = {dith, fine[7:0]}.
    digital = [f"ctl_o{bit}" for bit in range(9)]
    analog = [f"ctl_a{bit}" for bit in range(9)]
    text = [
        "* CONTROLLER",
        f"actl_in [{early} {reset} {clock}] [ctl_early ctl_rst ctl_clk] ctl_adc",
        ".model ctl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"actl [ctl_early ctl_rst ctl_clk] [{' '.join(reversed(digital))}] ctl_cosim",
        f'.model ctl_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"actl_out [{' '.join(digital)}] [{' '.join(analog)}] ctl_dac",
        ".model ctl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
    ]
    text += [f"xctl_buf{bit} {net} ctl_a{bit} vdd 0 sg13g2_buf_1" for bit, net in enumerate(outputs)]
    return "\n".join(text) + "\n"
