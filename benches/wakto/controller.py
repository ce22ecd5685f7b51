"""The integral path in the decks: Icarus through d_cosim, its outputs buffered by kit cells."""

from pathlib import Path

from . import cpu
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
        done = cpu.run(command, cpu.COMPILE_CPU_MINUTES)
    except FileNotFoundError:
        raise SimulationError("iverilog is not on PATH") from None
    except cpu.OverLimit as error:
        raise SimulationError(f"iverilog: {error}") from None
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


# CONTROLLER THROUGH D_COSIM
CONTROLLER_SOURCES = ["rtl/controller_cosim.sv", "rtl/controller.sv", "rtl/controller_registers.sv",
                      "rtl/feedback_counter.sv", "rtl/code_search.sv", "rtl/lock_detector.sv",
                      "rtl/integral_path.sv"]
# out[19:0] of controller_cosim, most significant bit first
OUTPUTS = (["calfail", "lol", "locked", "vco_en", "pp_en", "ndiv31"]
           + [f"coarse{bit}" for bit in range(4, -1, -1)] + ["dith"] + [f"fine{bit}" for bit in range(7, -1, -1)])
# balance_cosim puts the balance monitor's two outputs above them
MONITOR_SOURCES = ["rtl/balance_cosim.sv", "rtl/balance_monitor.sv"]
MONITOR_OUTPUTS = ["settled", "boundary"]
# lock_hold_cosim puts its held output above them: high once lock has lasted HOLD reference cycles
HOLD_SOURCES = ["rtl/lock_hold_cosim.sv"]
HOLD_OUTPUTS = ["held"]
WATCHED = {"balance": MONITOR_OUTPUTS, "hold": HOLD_OUTPUTS}

# CTRL bits
ENABLE = 0x01
NDIV31 = 0x02
MANUAL = 0x04
PP_OFF = 0x08
WARM = 0x10
ACQ_CYCLES = {256: 0, 64: 1, 16: 2, 4: 3}
LOCK_CYCLES = {32: 0, 16: 1, 8: 2, 4: 3}


def lock_window(cycles):
    """CTRL.lock_win bits for a lock-detector window of 32, 16, 8 or 4 cycles."""
    if cycles not in LOCK_CYCLES:
        raise SimulationError(f"lock window of {cycles!r} cycles: the controller has 32, 16, 8 or 4")
    return LOCK_CYCLES[cycles] << 5


def loop_word(ki=3, acq_cycles=256):
    """LOOP register: KI in accumulator LSB a cycle and an acquisition phase of 256, 64, 16 or 4 cycles."""
    if not isinstance(ki, int) or not 0 <= ki <= 63:
        raise SimulationError(f"KI {ki!r} lies outside the register's 0..63")
    if acq_cycles not in ACQ_CYCLES:
        raise SimulationError(f"acquisition of {acq_cycles!r} cycles: the controller has 256, 64, 16 or 4")
    return ACQ_CYCLES[acq_cycles] << 6 | ki


def fine_registers(code):
    """FINE_SET and FRAC_SET for a fine code with fraction, the fraction rounded to 1/256 of a step."""
    try:
        word = round(float(code) * 256)
    except (TypeError, ValueError, OverflowError):
        raise SimulationError(f"fine code {code!r} is not a number") from None
    if not 0 <= word < 2 ** 16:
        raise SimulationError(f"fine code {code!r} lies outside the registers' 0..255.996")
    return word >> 8, word & 0xFF


def _byte(name, value, top=255):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= top:
        raise SimulationError(f"{name} {value!r} lies outside 0..{top}")
    return value


def compile_controller_cosim(folder, *, ctrl=ENABLE | MANUAL | WARM, loop=0x03, coarse=16, code=128.0,
                             write_ctrl=None, write_loop=None, late_loop=None, late_edge=20, monitor=None,
                             hold=None, name="controller.vvp"):
    """Build controller_cosim for one run in the run's own folder and return the image's path.

    ctrl, loop, coarse and code (fine code with fraction) are the register values from reset;
    write_ctrl and write_loop are written through the register port at the first and second
    rising clock edges after reset, and late_loop at edge late_edge (None writes nothing).
    monitor, a dict of balance_monitor's START, MIN_CYCLE and TOLERANCE, builds balance_cosim,
    whose outputs are MONITOR_OUTPUTS above OUTPUTS. hold, a count of reference cycles, builds
    lock_hold_cosim, whose HOLD_OUTPUTS rise once lock has lasted that many cycles."""
    fine, frac = fine_registers(code)
    parameters = {"CTRL": _byte("CTRL", ctrl, 127), "LOOP": _byte("LOOP", loop), "COARSE": _byte("coarse", coarse, 31),
                  "FINE": fine, "FRAC": frac,
                  "WRITE_CTRL": -1 if write_ctrl is None else _byte("CTRL write", write_ctrl, 127),
                  "WRITE_LOOP": -1 if write_loop is None else _byte("LOOP write", write_loop),
                  "LATE_LOOP": -1 if late_loop is None else _byte("late LOOP write", late_loop),
                  "LATE_EDGE": _byte("edge of the late write", late_edge, 1000)}
    if parameters["LATE_LOOP"] >= 0 and late_edge < 2:
        raise SimulationError(f"the late LOOP write at edge {late_edge} would meet the start-up writes")
    top, sources = "controller_cosim", CONTROLLER_SOURCES
    if monitor is not None and hold is not None:
        raise SimulationError("a run takes the balance monitor or the lock-hold counter, not both")
    if hold is not None:
        if not isinstance(hold, int) or isinstance(hold, bool) or not 0 < hold < 1024:
            raise SimulationError(f"the lock-hold count of {hold!r} is not a count of 1 to 1023 cycles")
        top, sources = "lock_hold_cosim", HOLD_SOURCES + CONTROLLER_SOURCES
        parameters["HOLD"] = hold
    if monitor is not None:
        if set(monitor) != {"START", "MIN_CYCLE", "TOLERANCE"}:
            raise SimulationError(f"the balance monitor takes START, MIN_CYCLE and TOLERANCE, not {sorted(monitor)}")
        for key, value in monitor.items():
            if not isinstance(value, int) or isinstance(value, bool) or not 0 < value < 2 ** 20:
                raise SimulationError(f"the balance monitor's {key} of {value!r} is not a positive count")
        top, sources = "balance_cosim", MONITOR_SOURCES + CONTROLLER_SOURCES
        parameters.update(monitor)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / name
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top,
               *[f"-P{top}.{key}={value}" for key, value in parameters.items()],
               *[str(ROOT / source) for source in sources]]
    try:
        done = cpu.run(command, cpu.COMPILE_CPU_MINUTES)
    except FileNotFoundError:
        raise SimulationError("iverilog is not on PATH") from None
    except cpu.OverLimit as error:
        raise SimulationError(f"iverilog: {error}") from None
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return target


def controller_lines(vvp, clock, early, fb, reset, outputs, supply="vdd", buffered=None, monitor=False):
    """Deck lines: adc bridges on fb, early, reset and clock, controller_cosim, dac bridges into kit buffers.

    outputs maps output names (OUTPUTS: calfail, lol, locked, vco_en, pp_en, ndiv31, coarse4..0,
    dith, fine7..0) to the deck's nets; those not named drive a net ctl_<name>. The outputs in
    buffered (all if None) drive their nets through a kit sg13g2_buf_1, as the controller's cells
    drive a block; the others are the dac bridges' own nets, for a deck that only records them or
    feeds them to a behavioural model. monitor names the image's watch outputs, which come first
    and are never buffered: "balance" (or True) for balance_cosim's MONITOR_OUTPUTS, "hold" for
    lock_hold_cosim's HOLD_OUTPUTS."""
    for role, net in (("clock", clock), ("early", early), ("fb", fb), ("reset", reset), ("supply", supply)):
        if not isinstance(net, str) or not net.strip():
            raise SimulationError(f"the controller's {role} net is missing")
    if monitor is True:
        monitor = "balance"
    if monitor not in (False, None, *WATCHED):
        raise SimulationError(f"no controller image watches {monitor!r}: it is balance or hold")
    names = WATCHED[monitor] + OUTPUTS if monitor else OUTPUTS
    unknown = sorted(set(outputs) - set(names))
    if unknown:
        raise SimulationError(f"controller_cosim has no output {', '.join(unknown)}")
    buffered = set(OUTPUTS if buffered is None else buffered)
    if unknown := sorted(buffered - set(OUTPUTS)):
        raise SimulationError(f"controller_cosim has no output {', '.join(unknown)} to buffer")
    nets = {name: outputs.get(name, f"ctl_{name}") for name in names}
    if len(set(nets.values())) != len(nets):
        raise SimulationError("two controller outputs share a net")
    digital = " ".join(f"ctl_d_{name}" for name in names)
    analog = " ".join(f"ctl_a_{name}" if name in buffered else nets[name] for name in names)
    # d_cosim takes each vector most significant bit first: in[3:0] = {fb, early, rst_n, clk}.
    text = [
        "* CONTROLLER",
        f"actl_in [{fb} {early} {reset} {clock}] [ctl_fb ctl_early ctl_rst ctl_clk] controller_adc",
        ".model controller_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"actl [ctl_fb ctl_early ctl_rst ctl_clk] [{digital}] controller_cosim",
        f'.model controller_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"actl_out [{digital}] [{analog}] controller_dac",
        ".model controller_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
    ]
    text += [f"xctl_{name} {nets[name]} ctl_a_{name} {supply} 0 sg13g2_buf_1" for name in names if name in buffered]
    return "\n".join(text) + "\n"
