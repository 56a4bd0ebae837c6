import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, Measured

sys.path.insert(0, str(ROOT / "signoff" / "zout"))
import table  # noqa: E402


def run_control(tmp_path, circuit, bench):
    """A bench's own .control block on a known circuit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (ROOT / "benches" / bench).read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S).group(0)
    (tmp_path / "deck.sp").write_text(f"* {bench} measures on a known circuit\n{circuit}\n{control}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return Measured(result.stdout, tmp_path)


# tanks of -1/g in parallel with L and C, tuned to f0 with a Q of 10, in series behind Rs,
# biased at 1.24 V
def tank_lc(ohms, f0):
    capacitance = 10 / (abs(ohms) * 2 * np.pi * f0)
    return capacitance, 1 / ((2 * np.pi * f0) ** 2 * capacitance)


def tanks(*stages, series=1e3, nominal=1.24):
    lines = [f".param vref_nominal = {nominal}", ".csparam vref_nominal = {vref_nominal}",
             "Iout 0 vref dc 0 ac 1", f"Rs vref t0 {series}", "Vdc dc 0 1.24"]
    for k, (ohms, f0) in enumerate(stages):
        capacitance, inductance = tank_lc(ohms, f0)
        node, low = f"t{k}", f"t{k + 1}" if k + 1 < len(stages) else "dc"
        lines += [f"L{k} {node} {low} {inductance}", f"C{k} {node} {low} {capacitance}",
                  f"G{k} {node} {low} {node} {low} {-1 / ohms}"]
    return "\n".join(lines)


def impedance(stages, frequency, series=1e3):
    s = 2j * np.pi * frequency
    z = np.full_like(s, series)
    for ohms, f0 in stages:
        capacitance, inductance = tank_lc(ohms, f0)
        z = z + 1 / (-1 / ohms + 1 / (s * inductance) + s * capacitance)
    return z


def expected(stages):
    """Most negative real part on the bench's grid of 100 points a decade, and the band's edges."""
    grid = np.logspace(0, 7, 701)
    real = impedance(stages, grid).real
    fine = np.logspace(0, 7, 700001)
    negative = np.flatnonzero(impedance(stages, fine).real < 0)
    return real.min(), grid[np.argmin(real)], fine[negative[0]], fine[negative[-1]]


def test_zout_reads_a_known_negative_band(tmp_path):
    figures = run_control(tmp_path, tanks((10e3, 10e3)), "zout.sp").figures
    minimum, at, low, high = expected([(10e3, 10e3)])
    assert minimum == pytest.approx(-9e3, rel=1e-3)
    assert figures["zout_re_min_kohm"] == pytest.approx(minimum / 1e3, rel=1e-3)
    assert figures["zout_re_min_hz"] == pytest.approx(at, rel=0.03)
    assert figures["zout_negative_bands"] == 1
    assert figures["zout_neg_from_hz"] == pytest.approx(low, rel=0.01)
    assert figures["zout_neg_to_hz"] == pytest.approx(high, rel=0.01)
    curve = np.loadtxt(tmp_path / "zout_curve.txt")
    assert curve[0, 1] == pytest.approx(1e3, rel=1e-3)
    assert curve[0, 3] == pytest.approx(1e3, rel=1e-3)


@pytest.mark.parametrize("stages", [[(10e3, 2e3), (5e3, 100e3)], [(5e3, 2e3), (10e3, 100e3)]])
def test_zout_takes_the_deeper_of_two_bands_in_either_order(tmp_path, stages):
    figures = run_control(tmp_path, tanks(*stages), "zout.sp").figures
    minimum, at, low, high = expected(stages)
    assert figures["zout_re_min_kohm"] == pytest.approx(minimum / 1e3, rel=1e-3)
    assert figures["zout_re_min_hz"] == pytest.approx(at, rel=0.03)
    assert figures["zout_negative_bands"] == 2
    assert figures["zout_neg_from_hz"] == pytest.approx(low, rel=0.01)
    assert figures["zout_neg_to_hz"] == pytest.approx(high, rel=0.01)


def test_zout_passive_tank_has_no_band(tmp_path):
    measured = run_control(tmp_path, tanks((-10e3, 10e3)), "zout.sp")
    assert measured.figures["zout_negative_bands"] == 0
    assert measured.figures["zout_re_min_kohm"] == pytest.approx(1.0, rel=1e-3)
    assert "zout_neg_from_hz" not in measured.figures and "zout_neg_to_hz" not in measured.figures


def test_zout_withholds_off_nominal(tmp_path):
    measured = run_control(tmp_path, tanks((10e3, 10e3), nominal=1.0), "zout.sp")
    assert "zout_re_min_kohm" not in measured.figures
    assert any(line.startswith("zout: vref is more than 10%") for line in measured.lines)


# the loop of tests/cases/loop_known.sp, with its gain or its first pole changed
def known_loop(gain=100, right_half_plane=False):
    text = (ROOT / "tests" / "cases" / "loop_known.sp").read_text()
    text = text.replace("Eout e3 0 n2 0 100", f"Eout e3 0 n2 0 {gain}")
    text = text.replace("Voffset e4 e3 dc 125.24", f"Voffset e4 e3 dc {1.24 * (1 + gain)}")
    if right_half_plane:
        text = text.replace("R1 e1 n1 1k", "R1 e1 n1 -1k")
    return text + "\nIkick 0 vref dc 0 pwl(0 0 20u 0 20.01u 50n)\n"


def response(gain=100, right_half_plane=False):
    frequency = np.logspace(0, 8, 400001)
    s = 2j * np.pi * frequency
    first = 1 - s / (2 * np.pi * 1e3) if right_half_plane else 1 + s / (2 * np.pi * 1e3)
    loop = gain / (first * (1 + s / (2 * np.pi * 1e5)) * (1 + s * 100e3 * 10e-12))
    return 20 * np.log10(np.abs(loop)), np.unwrap(np.angle(loop)) * 180 / np.pi


def test_zout_loop_reads_the_known_loop_like_the_loop_bench(tmp_path):
    gain, phase = response()
    phase_margin = 180 + phase[np.argmax(gain < 0)]
    gain_margin = -gain[np.argmax(phase < -180)]
    figures = run_control(tmp_path, known_loop(), "zout_loop.sp").figures
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert figures["gm_db"] == pytest.approx(gain_margin, abs=0.1)
    assert figures["unity_crossings"] == 1 and figures["phase_crossings"] == 1
    assert figures["ring_decay"] < 0.01


def test_zout_loop_reads_a_leading_phase_from_the_right_half_plane(tmp_path):
    gain, phase = response(right_half_plane=True)
    crossing = phase[np.argmax(gain < 0)]
    assert crossing > 0
    measured = run_control(tmp_path, known_loop(right_half_plane=True), "zout_loop.sp")
    assert measured.figures["pm_deg"] == pytest.approx(180 - crossing, abs=0.2)
    assert measured.figures["phase_crossings"] == 0
    assert "gm_db" not in measured.figures
    assert any("gain margin withheld" in line for line in measured.lines)


def test_zout_loop_kick_grows_past_the_gain_margin(tmp_path):
    figures = run_control(tmp_path, known_loop(gain=1000), "zout_loop.sp").figures
    assert figures["gm_db"] == pytest.approx(abs(-8.4 + 20), abs=0.3)
    assert figures["ring_decay"] > 1


# make zout's table, on logs written here
def write_log(path, text):
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text(text)


def impedance_log(bands=1):
    text = f"vref = 1.2418\nzout_re_min_kohm = -9.05\nzout_re_min_hz = 10000\nzout_peak_kohm = 42.6\n" \
           f"zout_negative_bands = {bands}\n"
    if bands:
        text += "zout_neg_from_hz = 1001.6\nzout_neg_to_hz = 34755\n"
    return text


def loop_log(decay, phase_margin=60.0, gain_margin=10.0):
    return f"vref = 1.2418\nunity_crossings = 1\nphase_crossings = 2\nugb_hz = 20000\n" \
           f"pm_deg = {phase_margin}\ngm_db = {gain_margin}\nring_decay = {decay}\n"


def startup_log(settled=True):
    text = "vref_600us          =  8.790000e-01\nvref_late_min       =  1.241800e+00 at=  4.886406e-03\n" \
           "vref_late_max = 1.2418\nvref = 1.2418\n"
    if settled:
        return text + "settle_us = 657\n"
    return text + "zout_startup: VREF is not within 1% of a final value near nominal by 4.5 ms, settle_us withheld\n"


def build(folder, decays):
    for corner in table.CORNERS:
        write_log(folder / "impedance" / "spec" / "zout" / corner, impedance_log())
        for ohms, decay in decays.items():
            write_log(folder / "loop" / "spec" / "zout_loop" / f"{corner}_rc_ohms_{ohms}", loop_log(decay))
        write_log(folder / "startup_3n" / "spec" / "zout_startup" / f"{corner}_rc_farads_3n_rc_ohms_1k",
                  startup_log(settled=False))
        write_log(folder / "startup_small" / "spec" / "zout_startup" / f"{corner}_rc_farads_100p_rc_ohms_10k",
                  startup_log())


@pytest.mark.parametrize("decays, smallest", [
    ({"10.0": 0.5, "10k": 0.01, "100k": 0.01}, "10kOhm"),
    ({"10.0": 0.01, "10k": 3.3, "100k": 0.01}, "100kOhm"),
    ({"10.0": 0.01, "10k": 0.01, "100k": 3.3}, "none in the list"),
])
def test_table_takes_the_smallest_resistance_from_which_on_all_are_stable(tmp_path, capsys, decays, smallest):
    build(tmp_path, decays)
    assert table.main(tmp_path) == 0
    printed = capsys.readouterr().out
    assert f"smallest series resistance with 3 nF, tt: {smallest}" in printed
    assert "not reached" in printed and "657.0" in printed


def test_table_counts_short_margins_as_not_good_enough(tmp_path, capsys):
    build(tmp_path, {"10k": 0.01, "100k": 0.01})
    for corner in table.CORNERS:
        write_log(tmp_path / "loop" / "spec" / "zout_loop" / f"{corner}_rc_ohms_10k", loop_log(0.01, 40.0))
    assert table.main(tmp_path) == 0
    printed = capsys.readouterr().out
    assert "stable, margins short" in printed
    assert "smallest series resistance with 3 nF, ss_cold: 100kOhm" in printed


def test_table_fails_on_a_missing_log(tmp_path, capsys):
    build(tmp_path, {"10k": 0.01})
    (tmp_path / "impedance" / "spec" / "zout" / "ff_hot" / "run.log").unlink()
    assert table.main(tmp_path) == 1
    assert "is missing" in capsys.readouterr().err


def test_table_fails_on_a_garbled_figure(tmp_path, capsys):
    build(tmp_path, {"10k": 0.01})
    write_log(tmp_path / "loop" / "spec" / "zout_loop" / "tt_rc_ohms_10k", loop_log("nan?"))
    assert table.main(tmp_path) == 1
    assert "garbled" in capsys.readouterr().err


def test_table_fails_on_a_missing_figure(tmp_path, capsys):
    build(tmp_path, {"10k": 0.01})
    write_log(tmp_path / "startup_3n" / "spec" / "zout_startup" / "tt_rc_farads_3n_rc_ohms_1k",
              startup_log().replace("settle_us = 657\n", ""))
    assert table.main(tmp_path) == 1
    assert "prints no settle_us" in capsys.readouterr().err


def test_table_fails_with_no_runs(tmp_path, capsys):
    assert table.main(tmp_path) == 1
    assert "no run of zout_loop" in capsys.readouterr().err
