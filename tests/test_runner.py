import subprocess
import sys
from pathlib import Path

import pytest

from wakto import cpu, ngspice

ROOT = Path(__file__).resolve().parents[1]


def test_missing_header_is_a_clear_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER is not set"):
        ngspice.includes()


def test_missing_netlist_file_is_a_clear_error(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(ngspice.SimulationError, match="not a file"):
        ngspice.includes()


def test_missing_level_is_a_clear_error(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("*\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    with pytest.raises(ngspice.SimulationError, match="has no file"):
        ngspice.includes("nolevel")


def test_corner_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="corner"):
        ngspice.corner()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "one point two")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(ngspice.SimulationError, match="corner"):
        ngspice.corner()


def test_table_reads_and_garbled_tables_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = ngspice.read_table(good)
    assert list(table["v(b)"]) == [2, 4]
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(ngspice.SimulationError, match="not numbers"):
        ngspice.read_table(bad)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 1\n1 2\n")
    with pytest.raises(ngspice.SimulationError, match="header"):
        ngspice.read_table(headless)
    with pytest.raises(ngspice.SimulationError, match="no data file"):
        ngspice.read_table(tmp_path / "absent.txt")


def test_values_from_a_log():
    log = "x = 1.5e-3\nnoise here\ny = -2\nz = 3 ohms\n"
    assert ngspice.values(log) == {"x": 1.5e-3, "y": -2.0}


def test_a_failing_deck_raises(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("*\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path / "run", "broken", "x1 a b nosuchcell\n.tran 1n 10n\n")
    log = ngspice.run(tmp_path / "run", "good", "r1 a 0 1k\nv1 a 0 1\n.op\n.control\nrun\nlet va = v(a)\nprint va\n.endc\n")
    assert ngspice.values(log)["va"] == 1.0


def test_bench_without_signoff_stops_with_a_message():
    done = subprocess.run([sys.executable, "-m", "wakto.bench", "loop"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT / "benches")})
    assert done.returncode == 1
    assert "run the bench through signoff" in done.stderr
    done = subprocess.run([sys.executable, "-m", "wakto.bench", "nobench"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT / "benches")})
    assert done.returncode == 2


def test_a_controller_image_that_is_missing_fails_the_run(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("*\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    body = f"""
vclk clk 0 pulse(0 1 1n 100p 100p 4n 8n)
aadc [clk clk clk] [d0 d1 d2] adc
.model adc adc_bridge in_low=0.5 in_high=0.5
actl [d0 d1 d2] [o0 o1 o2 o3 o4 o5 o6 o7 o8] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["{tmp_path / 'absent.vvp'}"] delay=10p
.tran 100p 20n
"""
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path / "run", "noimage", body)


def test_only_an_operating_point_failure_is_retried(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("*\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    tried = []

    def body(shunt):
        tried.append(shunt)
        return "x1 a b nosuchcell\n.tran 1n 10n\n"

    with pytest.raises(ngspice.SimulationError):
        ngspice.run_converging(tmp_path / "run", "broken", body)
    assert tried == [1e9]
    log, shunt = ngspice.run_converging(tmp_path / "run", "good", lambda shunt: f"r1 a 0 1k\nv1 a 0 1\n.options rshunt={shunt:g}\n.op\n"
                                 ".control\nrun\nlet va = v(a)\nprint va\n.endc\n")
    assert ngspice.values(log)["va"] == 1.0
    assert shunt == 1e9


def test_a_transient_op_counts_as_a_failed_operating_point_where_the_deck_starts_from_ic(monkeypatch, tmp_path):
    tried = []

    def fake(folder, name, body, cpu_minutes=60, levels=()):
        tried.append(body)
        return "Note: Transient op started\nNote: Transient op finished successfully\n"

    monkeypatch.setattr(ngspice, "run", fake)
    held = lambda shunt: f".options rshunt={shunt:g}\n.ic v(a)=0.1\n.tran 1n 10n\n"
    with pytest.raises(ngspice.SimulationError, match="drops the deck's .ic"):
        ngspice.run_converging(tmp_path, "held", held, shunts=(1e9, 1e8))
    assert len(tried) == 2
    log, shunt = ngspice.run_converging(tmp_path, "free", lambda shunt: f".options rshunt={shunt:g}\n.tran 1n 10n\n", shunts=(1e9, 1e8))
    assert shunt == 1e9 and len(tried) == 3


def test_cpu_limit_stops_a_busy_run_but_not_a_waiting_one():
    from wakto import cpu
    with pytest.raises(cpu.OverLimit, match="CPU-minutes"):
        cpu.run([sys.executable, "-c", "while True: pass"], 1 / 60)
    # Three seconds of wall time hold almost no CPU time: a limit of one CPU-second lets it end.
    done = cpu.run([sys.executable, "-c", "import time; time.sleep(3); print('done')"], 1 / 60)
    assert done.returncode == 0 and done.stdout.strip() == "done"


def test_cpu_limit_passes_output_and_exit_code_and_refuses_no_limit():
    from wakto import cpu
    done = cpu.run([sys.executable, "-c", "import sys; print('out'); print('err', file=sys.stderr); sys.exit(3)"], 1)
    assert (done.returncode, done.stdout, done.stderr) == (3, "out\n", "err\n")
    for limit in (0, -1, "ten", None):
        with pytest.raises(cpu.OverLimit, match="positive"):
            cpu.run([sys.executable, "-c", "pass"], limit)


def test_children_minutes_count_an_ended_busy_child():
    before = cpu.children_minutes()
    cpu.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"], 1)
    used = cpu.children_minutes() - before
    assert 0.5 / 60 < used < 3 / 60
