import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT))


class Measured:
    """What a bench's measuring lines printed: the "name = number" figures and every line."""

    def __init__(self, stdout, folder):
        self.lines = stdout.splitlines()
        self.folder = folder
        self.figures = {}
        for line in self.lines:
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                try:
                    self.figures[words[0]] = float(words[2])
                except ValueError:
                    pass


@pytest.fixture
def bench_on_case(tmp_path):
    """Runs a bench's own .control block on a known circuit from tests/cases."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    def run(case, bench):
        text = (ROOT / "benches" / bench).read_text()
        match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
        assert match, f"{bench} has no .control block"
        deck = tmp_path / "deck.sp"
        deck.write_text(f"* {bench} measures on {case}\n{(ROOT / 'tests' / 'cases' / case).read_text()}\n"
                        f"{match.group(0)}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        return Measured(result.stdout, tmp_path)

    return run
