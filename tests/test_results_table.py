import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "results_table.py"
spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def report(spec_items, fault_items=(), verdict="OPEN"):
    return {"verdict": verdict, "checks": {"spec": {"items": list(spec_items)}, "faults": {"items": list(fault_items)}}}


def row(name, status, text):
    return {"name": name, "status": status, "text": text}


def test_states_of_met_missed_pending_and_no_value():
    lines = results_table.table(report([
        row("bandwidth", "pass", "1.9 MHz (at least 1.4, at most 2.8) at tt"),
        row("jitter", "fail", "no line"),
        row("peaking", "fail", "2.9 dB (at most 1.5) at tt"),
        row("lock", "error", "1 of 3 runs gave no value"),
    ], [row("pump_mirror_half", "pass", "caught by spec:bandwidth"), row("gap", "fail", "not failing")]),
        {"jitter"})
    text = "\n".join(lines)
    assert "| bandwidth | met | 1.9 MHz" in text
    assert "| jitter | missed, listed pending |" in text
    assert "| peaking | missed | 2.9 dB" in text
    assert "| lock | no value |" in text
    assert "| pump_mirror_half | caught |" in text and "| gap | not caught |" in text
    assert lines[-1] == "Verdict of the run: SIGNOFF OPEN."


def test_pending_rows_read_only_spec_rows_of_the_design():
    text = "# header\nwakto:spec:jitter  not built\nwakto:faults:x  y\ndatasheet  not written\nother:spec:z  q\n"
    assert results_table.pending_rows(text) == {"jitter"}


def test_a_pipe_in_the_text_does_not_split_the_row():
    lines = results_table.table(report([row("a", "pass", "x | y")]))
    assert lines[2] == "| a | met | x / y |"


@pytest.mark.parametrize("broken", [
    {"checks": {"spec": {"items": []}, "faults": {"items": []}}},      # no verdict
    {"verdict": "OPEN", "checks": {"faults": {"items": []}}},           # no spec check
    report([{"name": "a", "status": "pass"}]),                          # no text
    report([row("a", "weird", "x")]),                                   # unknown status
])
def test_garbled_reports_fail(broken):
    with pytest.raises(results_table.ReportError):
        results_table.table(broken)


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("")
    assert results_table.main([str(tmp_path / "none.json"), str(pending)]) == 1
    garbled = tmp_path / "report.json"
    garbled.write_text("{not json")
    assert results_table.main([str(garbled), str(pending)]) == 1
    good = tmp_path / "good.json"
    good.write_text(json.dumps(report([row("a", "pass", "1 at tt")])))
    assert results_table.main([str(good), str(pending)]) == 0
    assert "| a | met | 1 at tt |" in capsys.readouterr().out
