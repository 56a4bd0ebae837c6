from pathlib import Path

import pytest

import gen_res_array as gen

ROOT = Path(__file__).resolve().parents[1]


def units(text):
    """(position, name, left, right) of each XU line."""
    found = []
    for line in text.splitlines():
        if line.startswith("XU"):
            words = line.split()
            found.append((int(words[0][2:]), words[-1], words[1], words[2]))
    return found


def test_committed_netlist_is_generated_output():
    assert (ROOT / "cells" / "res_array.sp").read_text() == gen.netlist()


def test_row_counts():
    assert len(gen.ROW) == 48
    assert {name: gen.ROW.count(name) for name in "ABCD"} == {"A": 22, "B": 22, "C": 2, "D": 2}


def test_r1_at_centre_and_dummies_at_ends():
    assert gen.ROW[23:25] == "CC"
    assert gen.ROW[0] == gen.ROW[-1] == "D"


def test_row_is_mirror_symmetric():
    assert gen.ROW == gen.ROW[::-1]


def test_abba_order_on_each_side():
    left = gen.ROW[1:23]
    assert left == ("ABBA" * 6)[:22]


@pytest.mark.parametrize("name", ["A", "B", "C"])
def test_common_centroid(name):
    positions = [i for i, unit in enumerate(gen.ROW) if unit == name]
    assert sum(positions) / len(positions) == pytest.approx((len(gen.ROW) - 1) / 2)


@pytest.mark.parametrize("name, first, last", [("A", "vref", "va"), ("B", "vref", "b_top"), ("C", "b_bot", "vc")])
def test_each_string_is_one_series_chain(name, first, last):
    chain = [(left, right) for _, unit, left, right in units(gen.netlist()) if unit == name]
    assert chain[0][0] == first
    assert chain[-1][1] == last
    for (_, right), (left, _) in zip(chain, chain[1:]):
        assert right == left
    inner = [right for _, right in chain[:-1]]
    assert len(set(inner)) == len(inner)


def test_port_order():
    subckt = next(line for line in gen.netlist().splitlines() if line.startswith(".subckt"))
    assert subckt.split()[1:] == ["res_array", "vref", "va", "b_top", "b_bot", "vc", "vtap", "vss"]


def test_r2b_and_r1_share_no_net():
    nets = {unit: set() for unit in "BC"}
    for _, unit, left, right in units(gen.netlist()):
        if unit in nets:
            nets[unit] |= {left, right}
    assert not nets["B"] & nets["C"]


def test_tap_sits_nine_units_above_va():
    chain = [(left, right) for _, unit, left, right in units(gen.netlist()) if unit == "A"]
    below = [left for left, _ in chain].index("vtap")
    assert len(chain) - below == 9


def test_dummies_have_every_pin_on_vss():
    for _, unit, left, right in units(gen.netlist()):
        if unit == "D":
            assert (left, right) == ("vss", "vss")
