"""The logic bench: the controller's self-checking cases around the loop model with typical parameters."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import cpu, model
from .ngspice import ROOT

PARAMS = ROOT / "model" / "typical.params"
CASE = re.compile(r"^case (\S+): (pass|FAIL)(?: \((.*)\))?$", re.M)
TOTAL = re.compile(r"^cases = (\d+)$", re.M)


def count_failures(output):
    """Failed cases of the bench's output; a run that did not report every case fails as a whole."""
    found = CASE.findall(output)
    total = TOTAL.search(output)
    if "FATAL" in output or total is None or int(total[1]) != len(found) or not found:
        raise model.ModelError(f"the logic bench stopped before its last case: {output.strip()[-400:]}")
    return sum(verdict == "FAIL" for _, verdict, _ in found)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wakto.logicbench", description="the controller's logic bench")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    cpu.RANK = cpu.QUICK
    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise model.ModelError("no run folder: give --folder or run through signoff")
        folder = Path(folder)
        model.read_params(PARAMS)
        image = model.compile_model(folder, top="logic_bench")
        done = cpu.run(["vvp", "-n", str(image), f"+params={PARAMS}"], model.RUN_CPU_MINUTES, cwd=folder)
        output = done.stdout + done.stderr
        (folder / "logic_bench.log").write_text(output)
        print("\n".join(line for line in output.splitlines() if line.startswith("case ")))
        failures = count_failures(output)
        if done.returncode != 0:
            raise model.ModelError(f"vvp exited with {done.returncode}")
        print(f"failures = {failures}")
        cpu.report("logic")
    except (model.ModelError, cpu.OverLimit, FileNotFoundError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
