import re

import klayout.db as kdb
import pytest

from cases.ringcheck_cases import cut
from garprim import magic, mos, ringcheck, tech, views

PLACE = re.compile(r"\((-?\d+\.\d\d), (-?\d+\.\d\d)\) um")
NAME = "mos_odd"
ODD_N = mos.Params(model="sg13_lv_nmos", w=1.0, l=0.5, fingers=3, dummies=1, current_ua=10.0)
ODD_P = mos.Params(model="sg13_hv_pmos", w=2.0, l=0.5, fingers=5, dummies=1, current_ua=10.0)


# is_dummy on plain nets


def nets(gate, source, drain):
    return {"G": gate, "S": source, "D": drain}


G, S, D, OTHER = (1, "G"), (2, "S"), (3, "D"), (4, "BIAS")
ACTIVE = nets(G, S, D)


@pytest.mark.parametrize("finger, neighbour, expected", [
    (nets(S, S, S), None, True),
    (nets(S, S, S), ACTIVE, True),
    (nets(S, S, D), ACTIVE, True),
    (nets(S, D, S), ACTIVE, True),
    (nets(S, S, D), nets(S, S, D), False),
    (nets(G, S, D), ACTIVE, False),
    (nets(G, S, D), None, False),
    (nets(None, S, S), ACTIVE, False),
    (nets(S, None, S), ACTIVE, False),
    (nets(S, S, None), ACTIVE, False),
    (nets(S, S, D), None, False),
    (nets(S, S, D), nets(None, S, D), False),
], ids=["one net alone", "one net", "gate on source", "gate on source, terminals named the other way",
        "neighbour with the same gate", "active", "active alone", "gate unconnected", "source unconnected",
        "drain unconnected", "gate on source alone", "neighbour gate unconnected"])
def test_is_dummy(finger, neighbour, expected):
    assert ringcheck.is_dummy(finger, neighbour) is expected


def test_diode_connected_end_finger_passes():
    # The extractor names source and drain arbitrarily, so a gate on the inner
    # diffusion reads the same as one on the outer; tests/misses.md row
    # 'ring check: diode-connected end finger'.
    assert ringcheck.is_dummy(nets(D, S, D), ACTIVE) is True
    assert ringcheck.is_dummy(nets(OTHER, S, OTHER), ACTIVE) is True


# Odd-finger cells from Magic


def draw(folder, params):
    gds = magic.build(mos.build(NAME, params), str(folder))
    netlist = views.schematic(NAME, params, str(folder / "xschem"), str(folder))
    return gds, netlist


@pytest.fixture(scope="module")
def odd(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("mos_odd"), ODD_N)


@pytest.mark.parametrize("params", [ODD_N, ODD_P], ids=["lv nmos", "hv pmos"])
def test_odd_row_passes(odd, tmp_path, params):
    gds, netlist = odd if params == ODD_N else draw(tmp_path, params)
    result = ringcheck.check(gds, NAME, netlist)
    assert result.problems == []
    assert result.devices == {params.model: params.fingers + 2 * params.dummies}
    assert result.rings == ({"ptap": 1, "nwell": 1} if params.polarity == "p" else {"ptap": 1})


def drain_end(params):
    """Centre of the drain-end dummy's gate pad, the outer source region and the tie's height, in um."""
    p = params
    gates = mos.gates(p)
    pad = tech.snap(mos.gate_left(p, len(gates) - p.dummies) + p.l / 2)
    outer = mos.region_centre(p, len(mos.regions(p)) - 1)
    _, _, (bottom, top) = mos.heights(p, mos.straps(p))
    return pad, outer, (bottom, top)


def untie(layout, cell, params):
    """Cut the Metal1 tie between the drain-end dummy's pad and the source stripe beyond it."""
    pad, outer, (bottom, top) = drain_end(params)
    middle = (pad + outer) / 2
    dbu = layout.dbu
    slice_box = kdb.Box(round((middle - 0.05) / dbu), round((bottom - 0.02) / dbu),
                        round((middle + 0.05) / dbu), round((top + 0.02) / dbu))
    cut(cell.shapes(layout.find_layer(*tech.GDS["Metal1"])), slice_box)


def onto_bar(layout, cell, params):
    """Untie the drain-end dummy and join its gate pad to the gate bar in poly."""
    untie(layout, cell, params)
    p = params
    pad, _, (bottom, top) = drain_end(p)
    bar_end = mos.gate_left(p, p.dummies + p.fingers - 1) + p.l
    dbu = layout.dbu
    bridge = kdb.Box(round((bar_end - 0.02) / dbu), round(bottom / dbu),
                     round((pad - mos.BAR / 2 + 0.02) / dbu), round(top / dbu))
    cell.shapes(layout.find_layer(*tech.GDS["GatPoly"])).insert(bridge)


def edited(gds, folder, change):
    layout = kdb.Layout()
    layout.read(gds)
    cell = layout.cell(NAME)
    cell.flatten(True)
    change(layout, cell, ODD_N)
    target = str(folder / f"{NAME}.gds")
    layout.write(target)
    return target


@pytest.mark.parametrize("change, gate", [(untie, "$"), (onto_bar, "G")], ids=["tie cut", "gate on the bar"])
def test_drain_end_dummy_fault_fails(odd, tmp_path, change, gate):
    gds, netlist = odd
    result = ringcheck.check(edited(gds, tmp_path, change), NAME, netlist)
    assert len(result.problems) == 1, result.problems
    (problem,) = result.problems
    assert "is not a dummy (gate " + gate in problem, problem
    x, y = map(float, PLACE.findall(problem)[1])
    pad, _, _ = drain_end(ODD_N)
    assert (x, y) == pytest.approx((pad, ODD_N.w / 2), abs=0.01), problem
    assert ringcheck.summary(result).startswith(f"{NAME}: FAIL")
