#!/usr/bin/env python3
"""Writes the README's results tables from a `signoff run` of each configuration.

    python3 doc/results.py BUILD_SIGNOFF COMMIT [README]

BUILD_SIGNOFF holds one folder a configuration, as signoff leaves them (build/signoff in the
clone that ran CI). Each table goes between the README's marker lines for that configuration:

    <!-- results: rein_centroid -->
    ...
    <!-- end of results: rein_centroid -->
"""

import json
import re
import sys
from pathlib import Path

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


class ResultsError(Exception):
    pass


def table(folder):
    """The configuration's verdict line and its rows from spec/table.md."""
    report_path = folder / "report.json"
    table_path = folder / "spec" / "table.md"
    for path in (report_path, table_path):
        if not path.is_file():
            raise ResultsError(f"{path} is missing")
    report = json.loads(report_path.read_text())
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise ResultsError(f"{report_path}: no verdict")

    lines = table_path.read_text().strip().splitlines()
    if len(lines) < 3 or lines[0].strip() != HEADER:
        raise ResultsError(f"{table_path}: not signoff's results table")
    for line in lines[2:]:
        # a cell may hold an escaped pipe (\|), which is not a border
        if line.count("|") - line.count("\\|") != HEADER.count("|"):
            raise ResultsError(f"{table_path}: a row has the wrong number of cells: {line!r}")
    return verdict, lines


def fill(readme, name, commit, verdict, lines):
    begin = f"<!-- results: {name} -->"
    end = f"<!-- end of results: {name} -->"
    pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(readme)) != 1:
        raise ResultsError(f"the README needs exactly one pair of '{begin}' and '{end}' lines")
    body = [begin,
            f"Written by doc/results.py from `signoff run signoff/{name}.toml` on commit {commit}: "
            f"SIGNOFF {verdict}.", "", *lines, end]
    return pattern.sub(lambda match: "\n".join(body), readme)


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    runs, commit = Path(argv[1]), argv[2]
    readme_path = Path(argv[3]) if len(argv) == 4 else Path(__file__).resolve().parents[1] / "README.md"
    readme = readme_path.read_text()
    names = re.findall(r"^<!-- results: (\S+) -->$", readme, re.M)
    if not names:
        sys.exit(f"results: {readme_path} has no '<!-- results: NAME -->' line")
    try:
        for name in names:
            readme = fill(readme, name, commit, *table(runs / name))
    except ResultsError as error:
        sys.exit(f"results: {error}")
    readme_path.write_text(readme)


if __name__ == "__main__":
    main(sys.argv)
