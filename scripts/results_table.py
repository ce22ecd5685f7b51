"""The README's results table from one sign-off run: every [[spec]] row and [[fault]] of report.json.

usage: python3 scripts/results_table.py [build/signoff/wakto/report.json] [signoff/pending]

Prints Markdown: one line a row with its state (met, missed, open, no value) and sign-off's own
words for it (worst value, corner, values), then the faults. A report without the spec check, or
a row without a name, status or text, is an error: nothing is printed then.
"""

import json
import sys
from pathlib import Path

STATES = {"pass": "met", "fail": "missed", "error": "no value"}


class ReportError(Exception):
    pass


def pending_rows(text, design="wakto"):
    """Row names listed as pending for the spec check: wakto:spec:NAME."""
    prefix = f"{design}:spec:"
    return {line.split()[0][len(prefix):] for line in text.splitlines()
            if line.strip() and not line.startswith("#") and line.split()[0].startswith(prefix)}


def items(report, check):
    try:
        found = report["checks"][check]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"the report has no {check} check") from None
    for item in found:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise ReportError(f"a {check} item without name, status and text: {item!r}")
    return found


def cell(text):
    return text.replace("|", "/").replace("\n", " ")


def table(report, pending=frozenset()):
    """Markdown lines of the spec rows and the faults of one report."""
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str):
        raise ReportError("the report holds no verdict")
    lines = ["| row | state | sign-off's reading |", "|---|---|---|"]
    for item in items(report, "spec"):
        state = STATES.get(item["status"])
        if state is None:
            raise ReportError(f"row {item['name']} has an unknown status {item['status']!r}")
        if item["status"] != "pass" and item["name"] in pending:
            state += ", listed pending"
        lines.append(f"| {item['name']} | {state} | {cell(item['text'])} |")
    lines += ["", "| fault | state | sign-off's reading |", "|---|---|---|"]
    for item in items(report, "faults"):
        state = "caught" if item["status"] == "pass" else "not caught"
        lines.append(f"| {item['name']} | {state} | {cell(item['text'])} |")
    lines += ["", f"Verdict of the run: SIGNOFF {verdict}."]
    return lines


def main(argv):
    report_path = Path(argv[0] if argv else "build/signoff/wakto/report.json")
    pending_path = Path(argv[1] if len(argv) > 1 else "signoff/pending")
    try:
        report = json.loads(report_path.read_text())
        pending = pending_rows(pending_path.read_text())
        lines = table(report, pending)
    except (OSError, json.JSONDecodeError, ReportError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
