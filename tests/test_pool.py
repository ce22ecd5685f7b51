import os
import subprocess
import sys
import threading
import time

import pytest

from wakto import cpu

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def hold(pool, rank, seconds, log, name):
    with pool.take(rank):
        log.append(("in", name, time.monotonic()))
        time.sleep(seconds)
        log.append(("out", name, time.monotonic()))


def most_at_once(log):
    inside = most = 0
    for kind, _, _ in sorted(log, key=lambda item: (item[2], item[0] == "in")):
        inside += 1 if kind == "in" else -1
        most = max(most, inside)
    return most


def test_no_more_holders_than_slots(tmp_path):
    pool, log = cpu.Pool(tmp_path, 2, unmanaged=()), []
    threads = [threading.Thread(target=hold, args=(pool, 1, 0.8, log, n)) for n in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(log) == 10
    assert most_at_once(log) == 2


@pytest.mark.parametrize("first, second", [(2, 0), (0, 2)])
def test_lower_rank_goes_first_whichever_waits_first(tmp_path, first, second):
    pool, log = cpu.Pool(tmp_path, 1, unmanaged=()), []
    holder = threading.Thread(target=hold, args=(pool, 0, 1.2, log, "holder"))
    holder.start()
    time.sleep(0.3)
    waiters = [threading.Thread(target=hold, args=(pool, rank, 0.1, log, f"rank{rank}")) for rank in (first, second)]
    for waiter in waiters:
        waiter.start()
        time.sleep(0.3)
    for thread in (holder, *waiters):
        thread.join()
    order = [name for kind, name, _ in sorted(log, key=lambda item: item[2]) if kind == "in"]
    assert order == ["holder", "rank0", "rank2"]


def test_a_run_started_outside_the_pool_takes_a_slot_while_it_runs(tmp_path):
    outside = tmp_path / "waktofake"
    outside.symlink_to("/bin/sleep")
    process = subprocess.Popen([str(outside), "1.5"])
    try:
        time.sleep(0.2)
        pool = cpu.Pool(tmp_path / "slots", 1, unmanaged=("waktofake",))
        started = time.monotonic()
        with pool.take(0):
            waited = time.monotonic() - started
    finally:
        process.wait()
    assert waited > 0.8


def test_a_slot_of_a_killed_holder_is_free_again(tmp_path):
    child = subprocess.Popen([sys.executable, "-c", (
        "import sys, time; sys.path.insert(0, sys.argv[1]); from wakto import cpu\n"
        "with cpu.Pool(sys.argv[2], 1, unmanaged=()).take(0):\n    print('held', flush=True); time.sleep(60)"),
        os.path.join(ROOT, "benches"), str(tmp_path)], stdout=subprocess.PIPE, text=True)
    assert child.stdout.readline().strip() == "held"
    pool = cpu.Pool(tmp_path, 1, unmanaged=())
    assert pool._grab(lambda free: free > 0) is None
    child.kill()
    child.wait()
    started = time.monotonic()
    with pool.take(0):
        assert time.monotonic() - started < 2


def test_a_dead_waiters_ticket_is_passed_over(tmp_path):
    dead = subprocess.Popen([sys.executable, "-c", "pass"])
    dead.wait()
    (tmp_path / f"wait-0-1-{dead.pid}-1").touch()
    pool = cpu.Pool(tmp_path, 1, unmanaged=())
    started = time.monotonic()
    with pool.take(5):
        assert time.monotonic() - started < 2
    assert not list(tmp_path.glob("wait-*"))


def test_run_records_its_child_and_frees_the_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("WAKTO_SLOTS", str(tmp_path))
    monkeypatch.setenv("WAKTO_CORES", "1")
    monkeypatch.setattr(cpu, "UNMANAGED", ())
    done = cpu.run([sys.executable, "-c", "print('ok')"], 1)
    assert done.stdout.strip() == "ok"
    assert (tmp_path / "slot-0").read_text() == ""
    assert cpu.Pool(tmp_path, 1, unmanaged=())._grab(lambda free: free > 0) is not None


@pytest.mark.parametrize("value", ["0", "-2", "eight", "1.5"])
def test_a_garbled_pool_size_is_a_clear_error(monkeypatch, tmp_path, value):
    monkeypatch.setenv("WAKTO_CORES", value)
    with pytest.raises(cpu.OverLimit, match="WAKTO_CORES"):
        cpu.Pool(tmp_path)
    with pytest.raises(cpu.OverLimit, match="one slot or more"):
        cpu.Pool(tmp_path, 0)


def test_ranked_sets_the_rank_of_its_thread_only():
    chain = cpu.ranked(cpu.CHAIN)
    seen = {}
    with chain:
        seen["inner"] = cpu.current_rank()
        other = threading.Thread(target=lambda: seen.setdefault("other", cpu.current_rank()))
        other.start()
        other.join()
    with chain:
        seen["again"] = cpu.current_rank()
    assert seen == {"inner": cpu.CHAIN, "other": cpu.RANK, "again": cpu.CHAIN}
    assert cpu.current_rank() == cpu.RANK


def test_each_ended_run_leaves_a_line_with_its_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("WAKTO_SLOTS", str(tmp_path / "slots"))
    monkeypatch.setattr(cpu, "UNMANAGED", ())
    busy = "import time\nend = time.process_time() + {}\nwhile time.process_time() < end: pass"
    cpu.run([sys.executable, "-c", busy.format(0.6)], 1, cwd=tmp_path)
    cpu.run([sys.executable, "-c", busy.format(0.1)], 1, cwd=tmp_path)
    lines = (tmp_path / "runs_cpu.txt").read_text().splitlines()
    seconds = [float(line.split()[0]) for line in lines[-2:]]
    assert 0.5 < seconds[0] < 1.5 and 0.05 < seconds[1] < 0.5


def test_the_counted_commands_come_from_the_environment(monkeypatch):
    monkeypatch.delenv("WAKTO_UNMANAGED", raising=False)
    assert cpu.unmanaged_names() == ("ngspice",)
    monkeypatch.setenv("WAKTO_UNMANAGED", "")
    assert cpu.unmanaged_names() == ()
    monkeypatch.setenv("WAKTO_UNMANAGED", "ngspice, vvp")
    assert cpu.unmanaged_names() == ("ngspice", "vvp")
    monkeypatch.setenv("WAKTO_UNMANAGED", "ngspice;rm -rf")
    with pytest.raises(cpu.OverLimit, match="WAKTO_UNMANAGED"):
        cpu.unmanaged_names()


def test_the_logic_bench_waits_ahead_of_the_loop_chains(tmp_path):
    assert cpu.QUICK < cpu.CHAIN < cpu.LONG < cpu.SHORT
    pool, log = cpu.Pool(tmp_path, 1, unmanaged=()), []
    holder = threading.Thread(target=hold, args=(pool, cpu.SHORT, 0.6, log, "holder"))
    holder.start()
    time.sleep(0.2)
    chain = threading.Thread(target=hold, args=(pool, cpu.CHAIN, 0.1, log, "chain"))
    chain.start()
    time.sleep(0.2)
    quick = threading.Thread(target=hold, args=(pool, cpu.QUICK, 0.1, log, "quick"))
    quick.start()
    for thread in (holder, chain, quick):
        thread.join()
    assert [name for kind, name, _ in sorted(log, key=lambda item: item[2]) if kind == "in"] == ["holder", "quick", "chain"]
