#!/usr/bin/env python3
"""Rewrites the planted-bug patches against today's files, so each applies with no fuzz or offset."""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "faults"


def split(text):
    """The patch's opening lines, and the files it changes."""
    lines = text.splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if line.startswith("--- "))
    files = [line[len("+++ b/"):].strip() for line in lines if line.startswith("+++ b/")]
    return "".join(lines[:start]), files


def changes(body):
    """The removed and added lines of a patch body, in order."""
    return [line for line in body.splitlines()
            if line[:1] in "+-" and not line.startswith(("+++ ", "--- "))]


def regenerate(path, scratch):
    text = path.read_text()
    header, files = split(text)
    before, after = scratch / "a", scratch / "b"
    for name in files:
        for side in (before, after):
            (side / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, side / name)

    applied = subprocess.run(["patch", "-p1", "-F3", "--batch", "--no-backup-if-mismatch", "-d", str(after)],
                             input=text, capture_output=True, text=True)
    if applied.returncode != 0:
        return f"does not apply even with fuzz, mend it by hand\n{applied.stdout}{applied.stderr}"

    body = ""
    for name in files:
        diff = subprocess.run(["diff", "-u", "--label", f"a/{name}", "--label", f"b/{name}",
                               str(before / name), str(after / name)], capture_output=True, text=True)
        if diff.returncode != 1:
            return f"{name}: diff found no change (exit {diff.returncode}) {diff.stderr}"
        body += diff.stdout

    # A fuzzy match may have moved the bug or dropped part of it, so the new patch must remove
    # and add exactly the lines the old one did.
    if changes(body) != changes(text[len(header):]):
        return "applies, but its removed or added lines would change; mend it by hand"
    if header + body == text:
        return "unchanged"
    path.write_text(header + body)
    return "rewritten"


def main(names):
    paths = [Path(name) for name in names] or sorted(FAULTS.glob("*.patch"))
    failed = False
    for path in paths:
        with tempfile.TemporaryDirectory() as scratch:
            result = regenerate(path.resolve(), Path(scratch))
        print(f"{path.name}: {result}")
        failed |= result not in ("unchanged", "rewritten")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
