import numpy as np
import pytest


def high_pass_rejection(frequency, corner=1 / (2 * np.pi * 1e3 * 159.155e-12)):
    ratio = frequency / corner
    return -20 * np.log10(ratio / np.sqrt(1 + ratio**2))


def test_psrr_bench_reads_a_known_rejection(bench_on_case):
    figures = bench_on_case("psrr_known.sp", "psrr.sp").figures
    assert figures["psrr_1k_db"] == pytest.approx(high_pass_rejection(1e3), abs=0.01)
    assert figures["psrr_db"] == pytest.approx(high_pass_rejection(1e4), abs=0.01)
    assert figures["psrr_1k_db"] == pytest.approx(60, abs=0.01)
    assert figures["psrr_db"] == pytest.approx(40, abs=0.01)


def test_psrr_is_withheld_off_the_operating_branch(bench_on_case):
    measured = bench_on_case("psrr_off_branch.sp", "psrr.sp")
    assert "psrr_db" not in measured.figures and "psrr_1k_db" not in measured.figures
    assert any(line.startswith("psrr: vref is more than 10%") for line in measured.lines)


def test_psrr_without_a_supply_node_gives_no_figure(bench_on_case):
    measured = bench_on_case("psrr_no_supply.sp", "psrr.sp")
    assert "psrr_db" not in measured.figures and "psrr_1k_db" not in measured.figures


# 1.24 V and 1.26 V at the two ends, both ways round: the change is taken against VREF at 1.6 V
@pytest.mark.parametrize("case, low, high", [("line_rising.sp", 1.24, 1.26), ("line_falling.sp", 1.26, 1.24)])
def test_line_bench_reads_a_known_change(bench_on_case, case, low, high):
    figures = bench_on_case(case, "line.sp").figures
    assert figures["vref_1v6"] == pytest.approx(low, abs=1e-5)
    assert figures["vref_2v0"] == pytest.approx(high, abs=1e-5)
    assert figures["line_pct"] == pytest.approx(100 * abs(high - low) / low, rel=1e-4)


def test_line_is_withheld_off_the_operating_branch(bench_on_case):
    measured = bench_on_case("line_off_branch.sp", "line.sp")
    assert measured.figures["vref_1v6"] == pytest.approx(1.24, abs=1e-5)
    assert measured.figures["vref_2v0"] == pytest.approx(0.8, abs=1e-5)
    assert "line_pct" not in measured.figures
    assert any(line.startswith("line: vref is more than 10%") for line in measured.lines)


def test_line_without_a_vref_node_gives_no_figure(bench_on_case):
    measured = bench_on_case("line_no_vref.sp", "line.sp")
    assert not {"vref_1v6", "vref_2v0", "line_pct"} & set(measured.figures)
