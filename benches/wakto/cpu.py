"""Child runs limited by the CPU time they use, not by the wall clock.

Sign-off starts every bench at once, so a run's wall time depends on what else the machine holds:
a propath deck of the model bench, about 2.3 CPU-minutes alone, took 59 minutes at nice 10 beside
the loop benches. The limit is
therefore the CPU time that the run itself uses, which the load does not change. The limit is set
on the child once it has started (prlimit), so that it holds in the benches' worker threads too.
"""

import resource
import signal
import subprocess

# Seconds between the soft limit (SIGXCPU, which ends the run) and the hard limit (SIGKILL).
GRACE = 30
# The limit of one iverilog compile, for every bench that compiles.
COMPILE_CPU_MINUTES = 5


class OverLimit(RuntimeError):
    """A run that used more CPU time than its limit, or a limit that is no limit."""


def run(command, cpu_minutes, cwd=None):
    """subprocess.run(command) with text output captured; raises OverLimit past cpu_minutes of CPU time."""
    if not isinstance(cpu_minutes, (int, float)) or not cpu_minutes > 0:
        raise OverLimit(f"a CPU limit must be a positive number of minutes, not {cpu_minutes!r}")
    seconds = max(1, round(cpu_minutes * 60))
    with subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) as process:
        try:
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (seconds, seconds + GRACE))
        except ProcessLookupError:
            pass  # the child has already ended
        stdout, stderr = process.communicate()
    if process.returncode == -signal.SIGXCPU:
        raise OverLimit(f"{command[0]} used more than its {cpu_minutes:g} CPU-minutes and was stopped")
    if process.returncode == -signal.SIGKILL:
        raise OverLimit(f"{command[0]} was killed (SIGKILL): past its hard CPU limit of {cpu_minutes:g} minutes "
                        f"and {GRACE} s, or by the system")
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def children_minutes():
    """CPU-minutes, user and system, that the ended child runs of this process have used."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def report(bench):
    """A comment line for the bench's log with the CPU time of its child runs."""
    print(f"* {bench} bench: {children_minutes():.2f} CPU-minutes in its child runs", flush=True)
