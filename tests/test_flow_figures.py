import json
import shutil
from pathlib import Path

import pytest

from wakto import flowbench
from wakto.flowbench import FlowError

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing.rpt").read_text()
APPLIED = (CASES / "flow_applied.sdc").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DECK = (CASES / "flow_deck.lyrdb").read_text()


def path(kind, corner, slack):
    """One path of report_checks' full format with the given type, corner and slack."""
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by clk)\nEndpoint: b (rising edge-triggered "
            f"flip-flop clocked by clk)\nPath Group: clk\nPath Type: {kind}\nCorner: {corner}\n\n"
            f"    Delay      Time   Description\n   0.3000    0.3000 ^ a/Q (sg13g2_dfrbpq_1)\n"
            f"-------------------------------------------------------------\n"
            f"             {slack:.4f}   slack ({verdict})\n\n\n")


# TIMING
def test_the_flows_report_gives_its_worst_setup_and_hold():
    paths = flowbench.path_slacks(TIMING)
    assert len(paths) == 10
    assert flowbench.worst_slack(paths, "max") == (0.0776, {"slow": 0.0776, "fast": 0.2701})
    assert flowbench.worst_slack(paths, "min") == (0.0572, {"slow": 0.2095, "fast": 0.0572})


@pytest.mark.parametrize("first, second", [(0.31, -0.12), (-0.12, 0.31)])
def test_the_least_slack_wins_in_either_order(first, second):
    text = path("max", "slow", first) + path("max", "slow", second) + path("max", "fast", 1.0)
    assert flowbench.worst_slack(flowbench.path_slacks(text), "max")[0] == -0.12
    text = path("min", "slow", 1.0) + path("min", "fast", first) + path("min", "fast", second)
    assert flowbench.worst_slack(flowbench.path_slacks(text), "min")[0] == -0.12


@pytest.mark.parametrize("slow, fast", [(0.2, 0.05), (0.05, 0.2)])
def test_the_worst_corner_wins_in_either_order(slow, fast):
    text = path("min", "slow", slow) + path("min", "fast", fast)
    assert flowbench.worst_slack(flowbench.path_slacks(text), "min")[0] == 0.05


def test_a_corner_without_paths_fails():
    paths = flowbench.path_slacks(path("max", "slow", 0.5) + path("min", "slow", 0.5) + path("min", "fast", 0.5))
    with pytest.raises(FlowError, match="no max path at fast"):
        flowbench.worst_slack(paths, "max")


def test_an_empty_or_garbled_timing_report_fails():
    with pytest.raises(FlowError, match="no path"):
        flowbench.path_slacks("")
    with pytest.raises(FlowError, match="path 2"):
        flowbench.path_slacks(path("max", "slow", 0.5) + path("max", "fast", 0.5).replace("slack (MET)", "slack"))
    with pytest.raises(FlowError, match="path 1"):
        flowbench.path_slacks(path("max", "slow", 0.5).replace("Corner: slow\n", ""))


# DERATE
def test_the_written_constraints_give_five_percent():
    assert flowbench.derate_pct(APPLIED) == 5.0


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_derate_wins_in_either_order(order):
    lines = ["set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -net_delay -early 0.9700"]
    lines = lines[::-1] if order else lines
    text = "\n".join(lines + ["set_timing_derate -late 1.0500"]) + "\n"
    assert flowbench.derate_pct(text) == 3.0


def test_a_later_design_wide_derate_replaces_an_earlier():
    text = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\nset_timing_derate -late -data 1.0200\n"
    assert flowbench.derate_pct(text) == 2.0


def test_a_derate_on_named_cells_is_no_design_wide_derate():
    text = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0100 [get_cells {u1}]\n"
    with pytest.raises(FlowError, match="no design-wide derate"):
        flowbench.derate_pct(text)


def test_missing_or_garbled_derates_fail():
    with pytest.raises(FlowError, match="no design-wide derate"):
        flowbench.derate_pct(APPLIED.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(FlowError, match="no design-wide derate"):
        flowbench.derate_pct("set_timing_derate -cell_delay -early 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(FlowError, match="without a number"):
        flowbench.derate_pct("set_timing_derate -early\n")
    with pytest.raises(FlowError, match="can't be read"):
        flowbench.derate_pct("set_timing_derate -early -late 1.05\n")


# VIOLATIONS
def test_the_routers_log_and_an_empty_report_give_no_violation():
    assert flowbench.route_violations(ROUTE, "") == (0, 0)


def test_the_report_must_hold_the_routers_last_count():
    log = ROUTE.replace("Number of violations = 0.", "Number of violations = 2.")
    report = "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n\tsrcs: net3\n"
    assert flowbench.route_violations(log, report) == (2, 0)
    with pytest.raises(FlowError, match="counted 2 violations but its report holds 0"):
        flowbench.route_violations(log, "")
    with pytest.raises(FlowError, match="counted 0 violations but its report holds 2"):
        flowbench.route_violations(ROUTE, report)


def test_antenna_violations_count():
    log = ROUTE.replace("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
                        "[INFO ANT-0002] Found 0 net violations.",
                        "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
                        "[INFO ANT-0002] Found 3 net violations.")
    assert flowbench.route_violations(log, "") == (0, 3)


def test_a_router_that_did_not_finish_fails():
    with pytest.raises(FlowError, match="no final count"):
        flowbench.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""), "")
    with pytest.raises(FlowError, match="no antenna check"):
        flowbench.route_violations(ROUTE.replace("ANT-0002", "ANT-9999"), "")


def test_deck_markers_are_counted():
    assert flowbench.deck_markers(DECK) == 2
    assert flowbench.deck_markers(DECK.replace("<multiplicity>1</multiplicity>", "<multiplicity>3</multiplicity>", 1)) == 4


def test_a_deck_report_without_rules_or_garbled_fails():
    start, end = DECK.index(" <categories>"), DECK.index(" </categories>\n <cells>") + len(" </categories>\n")
    with pytest.raises(FlowError, match="no rules"):
        flowbench.deck_markers(DECK[:start] + " <categories>\n </categories>\n" + DECK[end:])
    with pytest.raises(FlowError, match="can't be read"):
        flowbench.deck_markers(DECK[: len(DECK) // 2])


def test_a_deck_that_stopped_fails():
    flowbench.deck_finished("... KLayout DRC run for tables 'main' completed in 33.16 seconds\n", "main")
    with pytest.raises(FlowError, match="extra DRC deck did not run to its end"):
        flowbench.deck_finished("ERROR: RuntimeError: Unable to open file\n", "extra")


# THE WHOLE READING
def flow_tree(base):
    """The reports of a clean flow run under base, as flowbench.figures reads them."""
    part = lambda name: base / name / flowbench.DESIGN
    for name in ("reports", "logs", "results"):
        part(name).mkdir(parents=True)
    shutil.copy(CASES / "flow_timing.rpt", part("reports") / "6_figures.rpt")
    shutil.copy(CASES / "flow_applied.sdc", part("reports") / "6_figures.sdc")
    (part("reports") / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_route.log", part("logs") / "5_2_route.log")
    (part("logs") / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 2595, "finish__design__instance__area__stdcell": 41994.3,
        "finish__design__die__area": 107043}))
    (part("results") / "6_final.gds").write_bytes(b"\0")
    (base / "drc").mkdir()
    for name, finished in flowbench.DECKS.items():
        (base / "drc" / f"{name}.out").write_text(f"KLayout DRC run for {finished} in 40 seconds\n")
        (base / "drc" / f"{name}.lyrdb").write_text(DECK)
    return base


def test_a_whole_run_gives_the_four_figures(tmp_path):
    values, notes = flowbench.figures(flow_tree(tmp_path))
    assert values == {"setup_slack_ns": 0.0776, "hold_slack_ns": 0.0572, "drc_errors": 4, "derate_pct": 5.0}
    assert "check_setup: clean" in notes


@pytest.mark.parametrize("missing", ["reports/ihp-sg13g2/controller/base/6_figures.rpt",
                                     "reports/ihp-sg13g2/controller/base/6_figures.sdc",
                                     "reports/ihp-sg13g2/controller/base/5_route_drc.rpt",
                                     "logs/ihp-sg13g2/controller/base/5_2_route.log",
                                     "results/ihp-sg13g2/controller/base/6_final.gds",
                                     "drc/main.lyrdb", "drc/extra.out"])
def test_a_missing_report_fails(tmp_path, missing):
    (flow_tree(tmp_path) / missing).unlink()
    with pytest.raises(FlowError):
        flowbench.figures(tmp_path)


def test_the_bench_prints_no_figure_when_a_report_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flowbench, "WORK", flow_tree(tmp_path / "flow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flowbench.main(["--reports-only"]) == 0
    assert "setup_slack_ns = 0.0776" in capsys.readouterr().out
    (tmp_path / "flow" / "drc" / "main.lyrdb").unlink()
    assert flowbench.main(["--reports-only"]) == 1
    assert " = " not in capsys.readouterr().out


def test_a_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flowbench, "WORK", flow_tree(tmp_path / "flow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(flowbench, "run_flow", lambda log: (log.write_text("make: *** [finish] Error 2\n"), 2, 1.0, 1.0)[1:])
    assert flowbench.main([]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out and "exited with 2" in captured.err
