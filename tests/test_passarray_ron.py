"""Pass array on-resistance from sign-off against the device model plus a hand estimate of the straps."""

import dataclasses
from pathlib import Path

import pytest

import spice
from garprim import cells, passarray, tech
from garprim.layout import cut_count, stack_span
from values import VALUES, layout_figures

ROOT = Path(__file__).resolve().parents[1]

LOAD_A = 0.1
TOLERANCE = 0.35

DECK = """\
* sg13_hv_pmos channel resistance at {load} A, gate at 0 V
.lib {models} mos_tt
.temp 27
.options seed=1
Vs s 0 1.5
Vg g 0 0
Iload d 0 {load}
XM d g s s sg13_hv_pmos w={w:g}u l={l:g}u ng={fingers}
.control
set num_threads=1
op
let rch = (v(s) - v(d)) / {load}
echo "rch_ohm = $&rch"
.endc
.end
"""


def bench_ron(path):
    """The pass_ron figure at tt from a sign-off values table, in Ohm."""
    found = layout_figures(path, "pass_ron", "tt")
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} pass_ron lines at tt where exactly one is expected")
    if found[0] <= 0:
        raise ValueError(f"{path}: pass_ron at tt reads {found[0]}, which is not a resistance")
    return found[0]


def strap_parts(params):
    """Wiring resistance of the source and drain paths together, by part, in Ohm."""
    p = params
    found = passarray.straps(p)
    sheet, cut = tech.SHEET_OHM, tech.CUT_OHM
    length = passarray.row_length(p)
    height = passarray.array_height(p)
    low, high = passarray.plate_bars(0.0, found.plate)[0]
    bar = high - low
    gap = length / found.pairs - found.trunk
    rows = p.rows
    # The two outer source regions serve one finger each, so both sides count
    # as per_row / 2 regions carrying two fingers.
    regions = p.per_row // 2 * rows
    side = {}

    # The port sits mid-bar and the trunk stacks draw evenly along it, so each
    # half of the bar is a line fed at one end (R/3) and the halves are in
    # parallel. We leave out the plate's other bar, which reaches the port
    # only through the end joiners and the trunks.
    side["plate"] = sheet[6] * (length / 2) / bar / 3 / 2

    # A trunk picks up current along the plate's half of the array and hands
    # it out evenly to every row, so its current peaks at half the total at
    # the plate edge. Each half is then a uniformly fed line at a quarter of
    # the current squared, which gives R/12 over the full height.
    side["trunks"] = sheet[3] * height / (found.trunk * found.pairs) / 12

    # stacks on the port's bar
    stack = stack_span(found.trunk - 2 * passarray.STACK_INSET, bar - 2 * passarray.PLATE_STACK_GAP,
                       passarray.STACK_LEVELS)
    for level in passarray.STACK_LEVELS:
        side[f"via{level}"] = cut[level] / (cut_count(*stack, level) * found.pairs)

    side["via2"] = cut[2] / (cut_count(found.trunk - 0.1, found.band - 0.1, 2) * found.pairs * rows)

    # Between two trunks of its kind a band is fed from both ends. We send the
    # whole row current through these gaps, each half-gap a line fed at one end.
    side["bands"] = sheet[2] * (gap / 2) / found.band / 3 / (2 * found.pairs * rows)

    side["via1"] = cut[1] / (cut_count(passarray.STRIPE, found.band - 0.1, 1) * regions)

    # Like a trunk, a stripe is fed over the band's half of the finger and
    # drained by contacts along its whole width.
    side["stripes"] = sheet[1] * p.w / passarray.STRIPE / 12 / regions

    side["contacts"] = cut["Cont"] / (passarray.contacts(p.w) * regions)

    # the drain path mirrors the source path
    return {name: 2 * ohm for name, ohm in side.items()}


def strap_ohm(params):
    return sum(strap_parts(params).values())


def channel_ohm(params, folder):
    """Source to drain resistance of the bare device from one ngspice run at tt."""
    text = DECK.format(load=LOAD_A, models=spice.models() / "cornerMOShv.lib",
                       w=params.total_width, l=params.l, fingers=params.fingers)
    code, log = spice.run(folder, "channel", text)
    values = spice.printed(log, "rch_ohm")
    assert code == 0 and len(values) == 1, f"ngspice failed on {folder}/channel.sp:\n{log[-2000:]}"
    return values[0]


# Bench against hand estimate

def test_ron_matches_hand_estimate(tmp_path):
    params = cells.CELLS["passarray_20mm"]
    bench = bench_ron(VALUES)

    channel = channel_ohm(params, tmp_path)
    parts = strap_parts(params)
    hand = channel + sum(parts.values())

    print(f"channel {channel:.4f} Ohm")
    for name, ohm in parts.items():
        print(f"  {name:9s} {ohm * 1e3:7.3f} mOhm")
    print(f"straps  {sum(parts.values()):.4f} Ohm")
    print(f"hand    {hand:.4f} Ohm, bench {bench:.4f} Ohm, ratio {bench / hand:.3f}")
    assert abs(bench - hand) <= TOLERANCE * hand, \
        f"bench ron {bench:.4f} Ohm is more than {TOLERANCE:.0%} from the hand estimate {hand:.4f} Ohm"


# Hand estimate

def test_half_the_rows_strap_more():
    # Half the rows doubles the plate length and halves its bars, which
    # outweighs the shorter trunks.
    ten = cells.CELLS["passarray_20mm"]
    five = dataclasses.replace(ten, rows=5)
    assert strap_ohm(five) > strap_ohm(ten)


# Values reader

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_reader_takes_tt_line(tmp_path):
    path = write_values(tmp_path, ["pass_ron,slow,0.81,Ohm,layout",
                                   "pass_ron,tt,0.590183,Ohm,layout",
                                   "cap_value,tt,3.1,%,layout"])
    assert bench_ron(path) == pytest.approx(0.590183)


def test_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff run signoff/garprim.toml"):
        bench_ron(tmp_path / "values.csv")


def test_reader_no_tt_line(tmp_path):
    path = write_values(tmp_path, ["pass_ron,slow,0.81,Ohm,layout", "mirror_copy,tt,1.2,%,layout"])
    with pytest.raises(ValueError, match="0 pass_ron lines"):
        bench_ron(path)


@pytest.mark.parametrize("value", ["0.59x", "", "nan", "-0.59"])
def test_reader_garbled_value(tmp_path, value):
    path = write_values(tmp_path, [f"pass_ron,tt,{value},Ohm,layout"])
    with pytest.raises(ValueError, match="pass_ron at tt reads"):
        bench_ron(path)


def test_reader_schematic_figure(tmp_path):
    path = write_values(tmp_path, ["pass_ron,tt,0.5205,Ohm,schematic"])
    with pytest.raises(ValueError, match="not the layout"):
        bench_ron(path)
