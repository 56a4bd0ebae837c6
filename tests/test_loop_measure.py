import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, f"{bench} has no .control block"
    return match.group(0)


def run_on(case, bench, folder):
    """The bench's own measuring lines on a circuit whose loop gain is known."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / "deck.sp"
    deck.write_text(f"* {bench} measures on {case}\n{(CASES / case).read_text()}\n"
                    f"{control_block(bench)}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    return figures


def margins(frequency, loop):
    """Phase margin at the first 0 dB crossing and gain margin where the phase passes -180."""
    gain = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    unity = np.argmax(gain < 0)
    past = np.argmax(phase < -180)
    return 180 + phase[unity], -gain[past]


def test_loop_bench_reads_a_known_loop(tmp_path):
    frequency = np.logspace(0, 8, 200001)
    s = 2j * np.pi * frequency
    loop = 100 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e5)) * (1 + s * 100e3 * 10e-12))
    phase_margin, gain_margin = margins(frequency, loop)

    figures = run_on("loop_known.sp", "loop.sp", tmp_path)
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.1)


def test_miller_bench_reads_a_known_loop(tmp_path):
    frequency = np.logspace(0, 8, 400001)
    s = 2j * np.pi * frequency
    zero = s / (2 * np.pi * 1e4)
    load = 1 / (1 / 100e3 + s * 1e-12)
    loop = 100 * zero / ((1 + zero) * (1 + s / (2 * np.pi * 1e5))) * load / (100e3 + load)
    gain = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    rise = np.argmax(gain > 0)
    fall = rise + np.argmax(gain[rise:] < 0)
    margin = min(180 - abs(phase[rise]), 180 - abs(phase[fall]))

    figures = run_on("miller_known.sp", "miller_loop.sp", tmp_path)
    assert figures["miller_margin_deg"] == pytest.approx(margin, abs=0.2)
