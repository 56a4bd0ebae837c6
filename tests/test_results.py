import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(runs, readme):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), str(runs), "abc1234", str(readme)],
                          capture_output=True, text=True)


@pytest.fixture
def copies(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "results_run", runs)
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "results_readme.md", readme)
    return runs, readme


def test_table_goes_between_the_markers(copies):
    runs, readme = copies
    result = run(runs, readme)
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert "an old table" not in text
    assert "on commit abc1234: SIGNOFF PASS." in text
    assert "| larger deviation of R2a/R1 and R2b/R1 from 11" in text
    assert text.startswith("# A project\n") and text.endswith("More text.\n")


def test_missing_table_fails(copies):
    runs, readme = copies
    (runs / "res_array" / "spec" / "table.md").unlink()
    result = run(runs, readme)
    assert result.returncode != 0 and "table.md is missing" in result.stderr
    assert "an old table" in readme.read_text()


def test_garbled_row_fails(copies):
    runs, readme = copies
    path = runs / "res_array" / "spec" / "table.md"
    path.write_text(path.read_text() + "| a row | cut short |\n")
    result = run(runs, readme)
    assert result.returncode != 0 and "wrong number of cells" in result.stderr


def test_readme_without_markers_fails(copies):
    runs, readme = copies
    readme.write_text("# A project\n")
    result = run(runs, readme)
    assert result.returncode != 0 and "no '<!-- results" in result.stderr


def test_escaped_pipe_in_a_cell_is_not_a_border(copies):
    runs, readme = copies
    table = runs / "res_array" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    lines.append("| \\|VREF - target\\| at 27 C | at most 0.1 | 0.04 | % | tt | 0.01 | 0.04 | met on the schematic |")
    table.write_text("\n".join(lines) + "\n")
    result = run(runs, readme)
    assert result.returncode == 0, result.stderr
    assert "\\|VREF - target\\| at 27 C" in readme.read_text()


def test_a_row_short_of_a_cell_still_fails(copies):
    runs, readme = copies
    table = runs / "res_array" / "spec" / "table.md"
    table.write_text(table.read_text() + "| a row | at most 1 | 0.5 | % | tt | 0.5 | met |\n")
    assert run(runs, readme).returncode != 0
