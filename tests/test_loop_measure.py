import numpy as np
import pytest


def margins(frequency, loop):
    """Phase margin at the first 0 dB crossing and gain margin where the phase passes -180."""
    gain = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    unity = np.argmax(gain < 0)
    past = np.argmax(phase < -180)
    return 180 + phase[unity], -gain[past]


def test_loop_bench_reads_a_known_loop(bench_on_case):
    frequency = np.logspace(0, 8, 200001)
    s = 2j * np.pi * frequency
    loop = 100 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e5)) * (1 + s * 100e3 * 10e-12))
    phase_margin, gain_margin = margins(frequency, loop)

    figures = bench_on_case("loop_known.sp", "loop.sp").figures
    assert figures["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.1)


def test_miller_bench_reads_a_known_loop(bench_on_case):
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

    figures = bench_on_case("miller_known.sp", "miller_loop.sp").figures
    assert figures["miller_margin_deg"] == pytest.approx(margin, abs=0.2)
