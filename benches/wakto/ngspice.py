"""Runs the benches' own ngspice decks and reads what they write."""

import os
import re
from pathlib import Path

import numpy as np

from . import cpu

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|could not find a valid modelname|Too (few|many) parameters|"
                   r"is not a valid .* line|^Undefined parameter|Unknown subckt|unknown subckt|mismatched XSPICE", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ROOT = Path(__file__).resolve().parents[2]
# ngspice's last resort for the operating point, a transient from its own start, which drops .ic
TRANSIENT_OP = "Transient op started"
HELD_START = re.compile(r"(?im)^\s*\.ic\b")


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable result, or a bench that was started without its inputs."""


def given_file(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run the bench through signoff (signoff sim signoff/wakto.toml BENCH --corner tt)")
    path = Path(value)
    if not path.is_file():
        raise SimulationError(f"{name} names {path}, which is not a file")
    return path


def work_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value or not Path(value).is_dir():
        raise SimulationError("SIGNOFF_DIR is not set to a folder: run the bench through signoff")
    return Path(value)


def corner():
    """(name, vdd, temp) of the corner that signoff set."""
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the corner is not set ({error}): run the bench through signoff") from None


def includes(*levels):
    """The model header and the leaf cells from signoff, then the project's levels above the leaves."""
    lines = [f'.include "{given_file("SIGNOFF_HEADER")}"', f'.include "{given_file("SIGNOFF_NETLIST")}"']
    for level in levels:
        path = ROOT / "cells" / f"{level}.spice"
        if not path.is_file():
            raise SimulationError(f"the level {level} has no file {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def run(folder, name, body, cpu_minutes=60, levels=()):
    """Run one deck in folder and return its log. Any ngspice error, failed measure or CPU limit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{includes(*levels)}{body}\n.end\n")
    try:
        done = cpu.run(["ngspice", "-b", deck.name], cpu_minutes, cwd=folder)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except cpu.OverLimit as error:
        raise SimulationError(f"{deck}: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        first = ERROR.search(log)
        raise SimulationError(f"ngspice failed on {deck}: {first.group(0).strip() if first else f'exit code {done.returncode}'}; see {name}.log")
    if failed := [match[1] or match[2] for match in FAILED_MEASURE.finditer(log)]:
        raise SimulationError(f"the measure {failed[0]} of {deck} failed; see {name}.log")
    return log


def run_converging(folder, name, body, shunts=(1e9, 3e9, 1e8), cpu_minutes=60, levels=()):
    """run() with body(shunt) for each node shunt in turn, while only the operating point fails to converge.

    Returns the log and the shunt that converged, so that a later deck can start from the same one.

    Whole-transistor decks hold dynamic and switched nodes with no DC path; which shunt lets
    Newton's method find the operating point is a matter of chance, not of the circuit. A deck that
    starts from .ic and finds its operating point only by ngspice's transient op has lost its start,
    and counts as a failed operating point."""
    for shunt in shunts:
        text = body(shunt)
        try:
            log = run(folder, name, text, cpu_minutes, levels)
        except SimulationError as error:
            log = Path(folder) / f"{name}.log"
            if not log.is_file() or "operating point could not be simulated" not in log.read_text():
                raise
            failed = error
            continue
        if HELD_START.search(text) and TRANSIENT_OP in log:
            failed = SimulationError(f"{name}: only ngspice's transient op found the operating point, and it drops the "
                                     f"deck's .ic start; see {name}.log")
            continue
        return log, shunt
    raise failed


def values(log):
    """{name: last value} of the 'name = number' lines of a log."""
    return {match[1].lower(): float(match[2]) for match in VALUE.finditer(log)}


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SimulationError(f"{path} does not start with a header naming time (set wr_singlescale and wr_vecnames)")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise SimulationError(f"{path} has {data.shape} values for {len(names)} columns")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}
