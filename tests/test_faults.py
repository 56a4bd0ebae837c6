import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_faults():
    assert PATCHES, "tests/faults holds no patch"


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().lower().startswith("# deliberate test bug")


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_exactly(path, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))

    result = subprocess.run(["patch", "-p1", "-F0", "--batch", "--no-backup-if-mismatch"],
                            input=path.read_text(), cwd=copy, capture_output=True, text=True)
    report = result.stdout + result.stderr
    assert result.returncode == 0, report
    assert "offset" not in report and "fuzz" not in report, report
    names = [line[len("+++ b/"):].strip() for line in path.read_text().splitlines() if line.startswith("+++ b/")]
    assert names, f"{path.name} names no file"
    for name in names:
        assert (copy / name).read_text() != (ROOT / name).read_text(), f"{name} is unchanged"
