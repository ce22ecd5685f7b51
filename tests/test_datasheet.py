import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
CASES = ROOT / "tests" / "cases"


def lines_by_row(lines):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]] for line in lines[2:]}


def built():
    rows = datasheet.read_rows([CASES / "datasheet_limits.toml"])
    return lines_by_row(datasheet.table(rows, datasheet.read_values(CASES / "datasheet_values.csv")))


def test_corners_ranges_and_kinds():
    table = built()
    # two values at tt become their range, smallest first, whatever their order in the file
    assert table["bandwidth"][1:6] == ["1.4 .. 2.8 MHz", "1.9 .. 2.1", "1.6", "2.5", "model"]
    # each corner in its own column, though fast comes first in the file
    assert table["power"][1:5] == ["<= 30 mW", "6.9", "5.6", "8.1"]
    assert table["power"][5] == "extracted and schematic"
    assert table["flow_setup"][1:3] == [">= 0 ns", "0.768"]
    assert table["flow_setup"][5] == "routed layout"
    assert table["jitter_stretch"][1] == "<= 0.45 ps (stretch)"
    assert table["jitter_stretch"][5] == "model, estimate"
    assert "/" in table["power"][6] and "|" not in table["power"][6]


def test_samples_give_their_range_and_count():
    row = built()["static_phase_error_mismatch"]
    assert row[2] == "-0.6 .. 4.5, 3 samples"
    assert row[3] == "-"
    assert row[5] == "schematic"


def test_bench_limit_follows_the_rows_words():
    table = built()
    about = table["static_phase_error_mismatch"][6]
    assert "kit sg13g2_buf_4" in about and "counter's output stage" in about
    # a row without a bench limit keeps its own words alone
    assert "buf_4" not in table["power"][6]


def test_range_in_both_orders():
    assert datasheet.span([3.0, -1.0]) == datasheet.span([-1.0, 3.0]) == "-1 .. 3"
    assert datasheet.span([]) == "-"


def test_row_without_value_says_so():
    assert built()["ref_spur"][2:5] == ["no value"] * 3


def test_writes_between_markers_and_names_run(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nAfter.\n")
    code = datasheet.main(["--run", "the CI run of abc1234", "--values", str(CASES / "datasheet_values.csv"),
                           "--limits", str(CASES / "datasheet_limits.toml"), "--config", str(CASES / "datasheet_limits.toml"),
                           "--datasheet", str(sheet)])
    text = sheet.read_text()
    assert code == 0
    assert "old" not in text and "Figures of the CI run of abc1234." in text
    assert text.startswith("# Sheet") and text.rstrip().endswith("After.")
    assert text.count("| bandwidth |") == 2  # the rows of both files given


@pytest.mark.parametrize("content", ["row,where,value\nbandwidth,tt,2\n", "row,where,value,unit,netlist\nbandwidth,tt,fast,MHz,schematic\n",
                                     "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\nbandwidth,tt,nan,MHz,schematic\n"])
def test_garbled_values_fail_and_leave_the_sheet(tmp_path, content):
    values = tmp_path / "values.csv"
    values.write_text(content)
    sheet = tmp_path / "datasheet.md"
    original = f"{datasheet.BEGIN}\nold\n{datasheet.END}\n"
    sheet.write_text(original)
    code = datasheet.main(["--run", "a run", "--values", str(values), "--limits", str(CASES / "datasheet_limits.toml"),
                           "--config", str(CASES / "datasheet_limits.toml"), "--datasheet", str(sheet)])
    assert code == 1 and sheet.read_text() == original


def test_missing_files_and_markers_fail(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("no markers here\n")
    common = ["--run", "a run", "--limits", str(CASES / "datasheet_limits.toml"), "--config", str(CASES / "datasheet_limits.toml")]
    assert datasheet.main([*common, "--values", str(CASES / "datasheet_values.csv"), "--datasheet", str(sheet)]) == 1
    assert sheet.read_text() == "no markers here\n"
    assert datasheet.main([*common, "--values", str(tmp_path / "none.csv"), "--datasheet", str(sheet)]) == 1
    assert datasheet.main(["--run", " ", "--values", str(CASES / "datasheet_values.csv"), "--datasheet", str(sheet)]) == 2
