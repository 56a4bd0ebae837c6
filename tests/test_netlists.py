import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.sp"))
OWN = {path.stem for path in CELLS}


def instances(path):
    """Instance lines of a netlist, continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and line[0] in "Xx":
            lines.append(line)
    return lines


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.name)
def test_every_mos_has_junction_geometry(path):
    for line in instances(path):
        if re.search(r"sky130_fd_pr__[np]fet_", line):
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=", line), f"{path.name}: {line.split()[0]} has no {key}"


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.name)
def test_no_multiplier_on_own_subcircuits(path):
    for line in instances(path):
        words = line.split()
        model = next((w for w in words[1:] if w in OWN or w.startswith("sky130_fd_pr__")), None)
        if model in OWN:
            assert not any(w.lower().startswith("m=") for w in words), f"{path.name}: {words[0]} has m="


def pnp_grid():
    grid = {}
    for line in instances(ROOT / "cells" / "pnp_array.sp"):
        name, collector, base, emitter = line.split()[:4]
        grid[(int(name[-2]), int(name[-1]))] = (collector, base, emitter)
    return grid


def test_pnp_array_single_unit_at_centre():
    grid = pnp_grid()
    assert len(grid) == 25
    assert grid[(2, 2)] == ("vss", "vss", "e1")


def test_pnp_array_eight_units_around_centre():
    grid = pnp_grid()
    ring = [(r, c) for r in range(1, 4) for c in range(1, 4) if (r, c) != (2, 2)]
    assert all(grid[place] == ("vss", "vss", "e8") for place in ring)


def test_pnp_array_dummy_ring():
    grid = pnp_grid()
    edge = [place for place in grid if 0 in place or 4 in place]
    assert len(edge) == 16
    assert all(grid[place] == ("vss", "vss", "vss") for place in edge)


def test_input_quad_is_cross_coupled():
    gates = {}
    for line in instances(ROOT / "cells" / "input_quad.sp"):
        name, drain, gate = line.split()[:3]
        gates[name] = (gate, drain)
    assert gates["XA0"] == gates["XA1"] == ("va", "dp")
    assert gates["XB0"] == gates["XB1"] == ("vb", "dn")


def test_input_quad_devices_match():
    sizes = {re.search(r"w=\S+ l=\S+", line).group(0) for line in instances(ROOT / "cells" / "input_quad.sp")}
    assert len(sizes) == 1
