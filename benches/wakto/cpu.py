"""Child runs limited by the CPU time they use, not by the wall clock, and started no wider than the cores.

Sign-off starts every command bench at once, and each bench runs several simulations side by side.
Each simulation therefore takes a slot of a machine-wide pool, one slot a core, before it starts:
the benches together never run more simulations than the machine has cores, and a waiting run of
lower rank (the loop bench's chains) goes first. The slots are locked files, so a bench that dies
frees its slots with it. ngspice runs that sign-off starts itself (the deck benches) take no slot but
are counted against the pool while they run.

A run's limit is the CPU time that the run itself uses, which the load does not change; it is set
on the child once it has started (prlimit), so that it holds in the benches' worker threads too.
"""

import contextlib
import fcntl
import os
import resource
import signal
import subprocess
import threading
import time
from pathlib import Path

# Seconds between the soft limit (SIGXCPU, which ends the run) and the hard limit (SIGKILL).
GRACE = 30
# The limit of one iverilog compile, for every bench that compiles.
COMPILE_CPU_MINUTES = 5

# SLOT POOL
# WAKTO_CORES sets the pool's size (default: the cores this process may use), WAKTO_SLOTS its folder,
# and WAKTO_UNMANAGED the comma-separated command names counted against it (default: ngspice).
SLOTS_FOLDER = "/tmp/wakto-slots"
POLL_SECONDS = 0.5
UNMANAGED = ("ngspice",)
# Ranks: first the logic bench's one run of seconds, whose bench has a 20-minute wall limit; then
# the loop bench's chains; then the flow and the model and spe benches; then the short tank and spur
# benches and anything else.
QUICK, CHAIN, LONG, SHORT = 0, 1, 2, 3
RANK = SHORT
_local = threading.local()


class OverLimit(RuntimeError):
    """A run that used more CPU time than its limit, or a limit that is no limit."""


def pool_size():
    value = os.environ.get("WAKTO_CORES", "").strip()
    if not value:
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise OverLimit(f"WAKTO_CORES must be a whole number of cores, 1 or more, not {value!r}")
    return int(value)


def unmanaged_names():
    value = os.environ.get("WAKTO_UNMANAGED")
    if value is None:
        return UNMANAGED
    names = tuple(name.strip() for name in value.split(",") if name.strip())
    if any(not name.replace("_", "").replace("-", "").replace(".", "").isalnum() for name in names):
        raise OverLimit(f"WAKTO_UNMANAGED must be command names separated by commas, not {value!r}")
    return names


def pool_folder():
    return Path(os.environ.get("WAKTO_SLOTS") or SLOTS_FOLDER)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def running(names=UNMANAGED):
    """Process ids of the running processes with these command names (zombies left out)."""
    found = set()
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                stat = (entry / "stat").read_text()
            except OSError:
                continue
            name, _, rest = stat[stat.find("(") + 1:].rpartition(")")
            if name in names and rest.split()[:1] != ["Z"]:
                found.add(int(entry.name))
    return found


class Pool:
    """A machine-wide pool of count slots in folder; take(rank) holds one while its block runs."""

    def __init__(self, folder=None, count=None, unmanaged=None):
        self.folder = Path(folder) if folder else pool_folder()
        self.count = pool_size() if count is None else count
        if not isinstance(self.count, int) or self.count < 1:
            raise OverLimit(f"a slot pool needs one slot or more, not {self.count!r}")
        self.unmanaged = unmanaged_names() if unmanaged is None else unmanaged
        self.folder.mkdir(parents=True, exist_ok=True)

    def _tickets(self):
        """Live waiting tickets, best first: (rank, time, pid, thread); dead waiters' tickets are removed."""
        tickets = []
        for path in self.folder.glob("wait-*"):
            try:
                _, rank, stamp, pid, thread = path.name.split("-")
                ticket = (int(rank), int(stamp), int(pid), int(thread))
            except ValueError:
                continue
            if _alive(ticket[2]):
                tickets.append(ticket)
            else:
                path.unlink(missing_ok=True)
        return sorted(tickets)

    def _held_pids(self):
        pids = set()
        for path in self.folder.glob("slot-*"):
            with contextlib.suppress(OSError, ValueError):
                pids.update(int(word) for word in path.read_text().split())
        return pids

    def _outside(self):
        """Running simulations that hold no slot: those that sign-off starts itself."""
        return len(running(self.unmanaged) - self._held_pids()) if self.unmanaged else 0

    def _grab(self, ahead):
        """Under the pool's mutex: a held slot's file if fewer than the free slots wait ahead, else None."""
        with open(self.folder / "mutex", "a") as mutex:
            fcntl.flock(mutex, fcntl.LOCK_EX)
            free = []
            try:
                for index in range(self.count):
                    handle = open(self.folder / f"slot-{index}", "a+")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    free.append(handle)
                # The process table is read only when this waiter could start.
                if ahead(len(free)) and ahead(len(free) - self._outside()):
                    chosen = free.pop(0)
                    chosen.truncate(0)
                    return chosen
                return None
            finally:
                for handle in free:
                    handle.close()

    @contextlib.contextmanager
    def take(self, rank=None):
        """Hold one slot; yields a function that records a started child's pid in it."""
        rank = current_rank() if rank is None else rank
        ticket = (int(rank), time.monotonic_ns(), os.getpid(), threading.get_ident())
        path = self.folder / ("wait-%d-%d-%d-%d" % ticket)
        path.touch()
        try:
            while True:
                waiting = self._tickets()
                if ticket not in waiting:
                    path.touch()
                    waiting = sorted([*waiting, ticket])
                before = waiting.index(ticket)
                handle = self._grab(lambda available: before < available)
                if handle is not None:
                    break
                time.sleep(POLL_SECONDS)
        finally:
            path.unlink(missing_ok=True)
        try:
            def record(pid):
                handle.seek(0)
                handle.truncate(0)
                handle.write(f"{pid}\n")
                handle.flush()

            yield record
        finally:
            handle.truncate(0)
            handle.close()


def current_rank():
    ranks = getattr(_local, "ranks", None)
    return ranks[-1] if ranks else RANK


class ranked:
    """Runs started by a thread inside the block wait at this rank; one object serves many blocks."""

    def __init__(self, rank):
        self.rank = rank

    def __enter__(self):
        if not hasattr(_local, "ranks"):
            _local.ranks = []
        _local.ranks.append(self.rank)

    def __exit__(self, *exc):
        _local.ranks.pop()


@contextlib.contextmanager
def slots(width=1, rank=None):
    """Hold width slots of the machine's pool for a tool that runs width threads (the flow)."""
    with contextlib.ExitStack() as stack:
        pool = Pool()
        for _ in range(min(width, pool.count)):
            stack.enter_context(pool.take(rank))
        yield


def run(command, cpu_minutes, cwd=None, rank=None):
    """subprocess.run(command) with text output captured, started once a slot of the machine's pool is
    free; raises OverLimit past cpu_minutes of CPU time."""
    if not isinstance(cpu_minutes, (int, float)) or not cpu_minutes > 0:
        raise OverLimit(f"a CPU limit must be a positive number of minutes, not {cpu_minutes!r}")
    seconds = max(1, round(cpu_minutes * 60))
    with Pool().take(rank) as record:
        with subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) as process:
            record(process.pid)
            try:
                resource.prlimit(process.pid, resource.RLIMIT_CPU, (seconds, seconds + GRACE))
            except ProcessLookupError:
                pass  # the child has already ended
            streams = {}
            readers = [threading.Thread(target=lambda name, stream: streams.__setitem__(name, stream.read()), args=item)
                       for item in (("stdout", process.stdout), ("stderr", process.stderr))]
            for reader in readers:
                reader.start()
            for reader in readers:
                reader.join()
            # wait4 reaps the child with its own CPU time, which the run's record keeps
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            stdout, stderr = streams["stdout"], streams["stderr"]
    record_run(command, cwd, usage.ru_utime + usage.ru_stime)
    if process.returncode == -signal.SIGXCPU:
        raise OverLimit(f"{command[0]} used more than its {cpu_minutes:g} CPU-minutes and was stopped")
    if process.returncode == -signal.SIGKILL:
        raise OverLimit(f"{command[0]} was killed (SIGKILL): past its hard CPU limit of {cpu_minutes:g} minutes "
                        f"and {GRACE} s, or by the system")
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


_record_lock = threading.Lock()


def record_run(command, cwd, seconds):
    """Append a run's CPU time to $SIGNOFF_DIR/runs_cpu.txt, one line a run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        return
    last = str(command[-1]).splitlines()[0] if str(command[-1]).strip() else ""
    with _record_lock, open(Path(folder) / "runs_cpu.txt", "a") as log:
        log.write(f"{seconds:9.1f} s  {Path(cwd or '.').name}/{Path(last).name} ({Path(command[0]).name})\n")


def children_minutes():
    """CPU-minutes, user and system, that the ended child runs of this process have used."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def report(bench):
    """A comment line for the bench's log with the CPU time of its child runs."""
    print(f"* {bench} bench: {children_minutes():.2f} CPU-minutes in its child runs", flush=True)
