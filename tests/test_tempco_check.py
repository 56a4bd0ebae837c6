import numpy as np
import pytest

WITHHELD = "tempco: vref jumps between sweep points"


def sweep(measured):
    data = np.loadtxt(measured.folder / "vref_temp.txt")
    return data[:, 0], data[:, 1]


def test_clean_curve_gives_its_coefficient(bench_on_case):
    measured = bench_on_case("tempco_clean.sp", "tempco.sp")
    temp, vref = sweep(measured)
    assert temp[0] == -40 and temp[-1] == 125 and len(temp) == 34

    assert measured.figures["d2_max_mv"] == pytest.approx(1e3 * np.abs(np.diff(vref, 2)).max(), rel=1e-4)
    assert measured.figures["d2_max_mv"] == pytest.approx(0.035, rel=1e-3)
    tc = 1e6 * (vref.max() - vref.min()) / (1.24 * 165)
    assert measured.figures["tc_ppm"] == pytest.approx(tc, rel=1e-4)
    assert not any(line.startswith("tempco:") for line in measured.lines)


def test_jump_inside_the_band_is_withheld(bench_on_case):
    measured = bench_on_case("tempco_jump.sp", "tempco.sp")
    temp, vref = sweep(measured)
    assert np.all(np.abs(vref - 1.24) < 0.1 * 1.24)

    assert "tc_ppm" not in measured.figures
    assert measured.figures["d2_max_mv"] == pytest.approx(15, abs=0.1)
    assert any(line.startswith(WITHHELD) for line in measured.lines)
