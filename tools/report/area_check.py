#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from figures import ReportError, enter_root, figure, read_config, read_report, resolve, shown  # noqa: E402

AREA_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\.area_um2$")


def number(value):
    return repr(value) if isinstance(value, float) else str(value)


def judge(row, cells, report, report_path):
    """One row's line and its outcome: met, missed, failed or not judged."""
    cell = AREA_FIGURE.match(row["figure"]).group(1)
    name = row["name"]
    unit = row.get("unit", "um2")
    if cell not in cells:
        return f"{name}: {cell} is not in the library, not judged", "not judged"

    limit = row.get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)):
        return f"{name}: {row['file']} gives no max for this row, failed", "failed"
    try:
        value = figure(report, report_path, row["figure"])
    except ReportError as error:
        return f"{name}: {error}, failed", "failed"

    outcome = "met" if value <= limit else "missed"
    text = f"{name}: {number(value)} {unit}, at most {number(limit)}"
    if "min" in row:
        least = row["min"]
        if isinstance(least, bool) or not isinstance(least, (int, float)):
            return f"{name}: {row['file']} gives a min that is not a number, failed", "failed"
        if value < least:
            outcome = "missed"
        text += f" and at least {number(least)}"
    return f"{text}: {outcome}", outcome


def check(config_path, report_path, root):
    config = read_config(config_path, root)
    report_file = resolve(root, report_path)
    report = read_report(report_file)
    counts = {"met": 0, "missed": 0, "failed": 0, "not judged": 0}
    for row in config.specs:
        if not AREA_FIGURE.match(row["figure"]):
            continue
        line, outcome = judge(row, config.cells, report, shown(root, report_file))
        counts[outcome] += 1
        print(line)
    if not sum(counts.values()):
        raise ReportError(f"{config_path}: no [[spec]] row has a figure CELL.area_um2")
    print(f"area_check: {counts['met']} met, {counts['missed']} missed, {counts['failed']} failed, "
          f"{counts['not judged']} not judged")
    return counts["missed"] + counts["failed"] == 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="area_check",
                                     description="judge the area rows of the specification on the placement area")
    parser.add_argument("--root", default=".", help="project root that the paths are relative to")
    parser.add_argument("--config", default="signoff/udmon.toml")
    parser.add_argument("--report", default="build/signoff/udmon/report.json")
    arguments = parser.parse_args(argv)

    try:
        enter_root(arguments.root)
        passed = check(arguments.config, arguments.report, ".")
    except ReportError as error:
        print(f"area_check: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
