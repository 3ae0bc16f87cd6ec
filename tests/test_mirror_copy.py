"""Mirror copy error from sign-off against an estimate from the output resistance."""

import csv
import re
from pathlib import Path

import pytest

import spice
from garprim import cells
from garprim.ringcheck import spice_number
from values import VALUES, layout_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror.sp"
NETLISTS = ROOT / "build" / "spice"

# The bench prints one figure for each instance, in this order.
ORDER = ("mirror_bias_p", "mirror_fold_n", "mirror_sink_n")

VDD = 1.5
SWEEP_LOW = 0.6

# The estimate takes Rout at the middle of each half of the sweep, so it
# misses how Rout grows along that half. That puts it 1% to 10% below the
# schematic's figure at tt (the lv sink is furthest off), and extraction adds
# 2% to 6%. A band of 35% holds that with room, while a figure at twice or
# half the estimate, or one taken at the other end of the sweep, falls outside it.
TOLERANCE = 0.35

# Reference current and VC device of every instance, as the bench sets them
BIAS = {
    "mirror_bias_p": {"ref": 5e-6, "model": "sg13_hv_pmos", "w": 4.0, "l": 2.0},
    "mirror_fold_n": {"ref": 10e-6, "model": "sg13_hv_nmos", "w": 2.0, "l": 4.0},
    "mirror_sink_n": {"ref": 5e-6, "model": "sg13_lv_nmos", "w": 0.3, "l": 4.0},
}
VC_CURRENT = 5e-6
TAGS = {"mirror_bias_p": "bias", "mirror_fold_n": "fold", "mirror_sink_n": "sink"}


def bench_copy(path, cell):
    """The mirror_copy figure of one instance at tt from a sign-off values table, in %."""
    found = layout_figures(path, "mirror_copy", "tt")
    # signoff keeps the bench's print order, and merges equal values
    if len(found) != len(ORDER):
        raise ValueError(f"{path} holds {len(found)} mirror_copy lines at tt where {len(ORDER)} are "
                         f"expected, one for each of {', '.join(ORDER)}")
    return found[ORDER.index(cell)]


def larger(low, high):
    """The end of the sweep with the larger error, keeping its sign, as the bench picks it."""
    return low if abs(low) > abs(high) else high


def agrees(bench, hand):
    """The bench prints a magnitude; a negative or zero figure never agrees."""
    return bench > 0 and abs(bench - abs(hand)) <= TOLERANCE * abs(hand)


# ngspice runs

def ngspice(folder, name, text):
    """Run a deck in folder and return its output; any failure raises."""
    code, log = spice.run(folder, name, text)
    if spice.failed(code, log):
        raise RuntimeError(f"ngspice failed on {folder / name}.sp:\n{log[-2000:]}")
    return log


def numbers(log, names):
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", log))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}:\n{log[-2000:]}")
    return {name: float(found[name]) for name in names}


def circuit(cell, out_volts):
    """The instance biased as in the bench, with OUT held by Vout (1 V of AC on it)."""
    params = cells.CELLS[cell]
    bias = BIAS[cell]
    netlist = NETLISTS / f"{cell}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing: run `make` first")
    lines = [f"* {cell} at tt",
             f".lib {spice.models() / 'cornerMOSlv.lib'} mos_tt",
             f".lib {spice.models() / 'cornerMOShv.lib'} mos_tt",
             f".include {netlist}",
             ".temp 27",
             f"Vdd vdd 0 {VDD}",
             f"Vout out 0 {out_volts} ac 1"]
    vc = f"{bias['model']} w={bias['w']}u l={bias['l']}u ng=1"
    if params.polarity == "p":
        lines += [f"X1 in out vc vdd 0 {cell}",
                  f"Iref in 0 {bias['ref']}",
                  f"XVC vc vc vdd vdd {vc}",
                  f"Ivc vc 0 {VC_CURRENT}"]
    else:
        lines += [f"X1 in out vc 0 {cell}",
                  f"Iref vdd in {bias['ref']}",
                  f"XVC vc vc 0 0 {vc}",
                  f"Ivc vdd vc {VC_CURRENT}",
                  ".nodeset v(in)=0.5"]
    return "\n".join(lines)


def out_volts(cell, across):
    """V(OUT) for a voltage across the output: VDD - V(OUT) for PMOS."""
    return VDD - across if cells.CELLS[cell].polarity == "p" else across


def hand_estimate(cell, folder):
    """Copy error at each end of the sweep from V(IN) and Rout, in %, and the larger one."""
    params = cells.CELLS[cell]
    i_out = params.ratio * BIAS[cell]["ref"]

    # Both halves are biased alike where the output sits at the input's
    # voltage, so the copy is exact there.
    control = ".control\nset num_threads=1\nop\nlet vin = v(in)\necho \"vin_v = $&vin\"\n.endc\n.end\n"
    log = ngspice(folder, "input", circuit(cell, out_volts(cell, 1.0)) + "\n" + control)
    v_in = numbers(log, ["vin_v"])["vin_v"]
    exact = v_in if params.polarity == "n" else VDD - v_in

    middle = {"high": (exact + VDD) / 2, "low": (exact + SWEEP_LOW) / 2}
    steps = ["set num_threads=1"]
    for end, across in middle.items():
        steps += [f"alter vout dc = {out_volts(cell, across)}",
                  "ac lin 1 1k 1k",
                  "let gout = mag(i(vout))",
                  f"echo \"gout_{end} = $&gout\""]
    control = ".control\n" + "\n".join(steps) + "\n.endc\n.end\n"
    log = ngspice(folder, "rout", circuit(cell, out_volts(cell, 1.0)) + "\n" + control)
    gout = numbers(log, ["gout_high", "gout_low"])

    high = 100 * (VDD - exact) * gout["gout_high"] / i_out
    low = 100 * (SWEEP_LOW - exact) * gout["gout_low"] / i_out
    return {"exact_v": exact, "rout_high": 1 / gout["gout_high"], "rout_low": 1 / gout["gout_low"],
            "low": low, "high": high, "worst": larger(low, high)}


# Bench against hand estimate

@pytest.mark.parametrize("cell", ORDER)
def test_copy_error_matches_estimate(tmp_path, cell):
    bench = bench_copy(VALUES, cell)
    hand = hand_estimate(cell, tmp_path)

    print(f"{cell}: exact copy at {hand['exact_v']:.3f} V across the output")
    print(f"  Rout {hand['rout_low'] / 1e6:.2f} MOhm (low half), {hand['rout_high'] / 1e6:.2f} MOhm (high half)")
    print(f"  hand {hand['low']:+.3f} % at {SWEEP_LOW} V, {hand['high']:+.3f} % at {VDD} V")
    print(f"  bench {bench:+.4f} %, hand {hand['worst']:+.4f} %, ratio {bench / hand['worst']:.3f}")
    assert agrees(bench, hand["worst"]), \
        f"bench copy error {bench:+.4f} % of {cell} is not within {TOLERANCE:.0%} of the estimate {hand['worst']:+.4f} %"


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_scaled_figure_is_refused(tmp_path, factor):
    cell = "mirror_fold_n"
    bench = bench_copy(VALUES, cell)
    hand = hand_estimate(cell, tmp_path)
    assert agrees(bench, hand["worst"])

    copy = tmp_path / "values.csv"
    with open(VALUES, newline="") as stream:
        rows = list(csv.DictReader(stream))
    for row in rows:
        if row["row"] == "mirror_copy":
            row["value"] = str(factor * float(row["value"]))
    with open(copy, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)
    assert not agrees(bench_copy(copy, cell), hand["worst"])


@pytest.mark.parametrize("bench, hand, expected", [
    (0.2, 0.2, True),
    (1.34 * 0.2, 0.2, True),
    (1.36 * 0.2, 0.2, False),
    (0.66 * 0.2, 0.2, True),
    (0.64 * 0.2, 0.2, False),
    (-0.2, 0.2, False),
    (-0.2, -0.2, False),
    (1.2 * 0.2, -0.2, True),
    (1.36 * 0.2, -0.2, False),
    (0.0, 0.2, False),
])
def test_agreement_band(bench, hand, expected):
    assert agrees(bench, hand) is expected


@pytest.mark.parametrize("low, high, expected", [(-0.3, 0.2, -0.3), (-0.2, 0.3, 0.3), (0.1, 0.4, 0.4), (0.4, 0.1, 0.4)])
def test_larger_end_in_both_orders(low, high, expected):
    assert larger(low, high) == expected


# Values reader

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def copy_lines(where, values, netlist="layout"):
    return [f"mirror_copy,{where},{value},%,{netlist}" for value in values]


def test_reader_takes_instance_in_print_order(tmp_path):
    path = write_values(tmp_path, copy_lines("slow", [0.19, 0.2, 0.5]) + copy_lines("tt", [0.231, 0.264, 0.589])
                        + ["pass_ron,tt,0.59,Ohm,layout"])
    assert bench_copy(path, "mirror_bias_p") == pytest.approx(0.231)
    assert bench_copy(path, "mirror_fold_n") == pytest.approx(0.264)
    assert bench_copy(path, "mirror_sink_n") == pytest.approx(0.589)


def test_reader_keeps_a_negative_figure_for_the_band_to_refuse(tmp_path):
    path = write_values(tmp_path, copy_lines("tt", [0.231, -0.264, 0.589]))
    assert bench_copy(path, "mirror_fold_n") == pytest.approx(-0.264)


def test_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff run signoff/garprim.toml"):
        bench_copy(tmp_path / "values.csv", "mirror_fold_n")


def test_reader_missing_row(tmp_path):
    path = write_values(tmp_path, ["pass_ron,tt,0.59,Ohm,layout"] + copy_lines("slow", [0.19, 0.2, 0.5]))
    with pytest.raises(ValueError, match="0 mirror_copy lines"):
        bench_copy(path, "mirror_fold_n")


def test_reader_merged_values(tmp_path):
    # signoff prints equal values once, which would shift the order
    path = write_values(tmp_path, copy_lines("tt", [0.25, 0.589]))
    with pytest.raises(ValueError, match="2 mirror_copy lines"):
        bench_copy(path, "mirror_fold_n")


@pytest.mark.parametrize("text", ["", "row;where;value\nmirror_copy;tt;0.26\n", "\x00\x01\x02garbage\n"])
def test_reader_garbled_table(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match="0 mirror_copy lines"):
        bench_copy(path, "mirror_fold_n")


@pytest.mark.parametrize("value", ["0.26x", "", "nan", "inf"])
def test_reader_garbled_value(tmp_path, value):
    path = write_values(tmp_path, copy_lines("tt", [0.231, value, 0.589]))
    with pytest.raises(ValueError, match="mirror_copy at tt reads"):
        bench_copy(path, "mirror_fold_n")


def test_reader_schematic_figure(tmp_path):
    path = write_values(tmp_path, copy_lines("tt", [0.231, 0.258, 0.582], netlist="schematic"))
    with pytest.raises(ValueError, match="not the layout"):
        bench_copy(path, "mirror_fold_n")


# Bench deck

def deck_lines():
    return {line.split()[0].lower(): line.split() for line in DECK.read_text().splitlines()
            if line.strip() and line[0] not in "*.+"}


@pytest.mark.parametrize("cell", ORDER)
def test_estimate_biases_as_the_deck(cell):
    tag, bias, lines = TAGS[cell], BIAS[cell], deck_lines()
    assert lines[f"x{tag}"][-1] == cell
    assert spice_number(lines[f"iref_{tag}"][3]) == pytest.approx(bias["ref"])
    assert spice_number(lines[f"ivc_{tag}"][3]) == pytest.approx(VC_CURRENT)
    device = lines[f"xvc{tag}"]
    assert device[5] == bias["model"]
    assert dict(word.split("=") for word in device[6:]) == {"w": f"{bias['w']:g}u", "l": f"{bias['l']:g}u", "ng": "1"}


# Stand-in cells whose copy error is slope * (V - exact) across the output,
# with an ideal input resistor. BREAK adds a node that has no solution above
# 1.2 V, which stops the sweep there.
MOCKS = """\
.subckt mirror_bias_p IN OUT VC VDD VSS
Rin IN VDD 100k
Bout VDD OUT I = 2 * (V(VDD) - V(IN)) / 100k * (1 + {slope} * (V(VDD) - V(OUT) - {exact}) / 100)
.ends
.subckt mirror_fold_n IN OUT VC VSS
Rin IN VSS 80k
Bout OUT VSS I = V(IN) / 80k * (1 + {slope} * (V(OUT) - {exact}) / 100)
{fault}.ends
.subckt mirror_sink_n IN OUT VC VSS
Rin IN VSS 100k
Bout OUT VSS I = 4 * V(IN) / 100k * (1 + 2 * {slope} * (V(OUT) - {exact}) / 100)
.ends
"""
BREAK = "Rnode node VSS 1e9\nBnode VSS node I = V(node) * V(node) + V(OUT) - 1.2\n"


def run_deck(folder, exact, slope, fault=""):
    """The bench deck at tt with stand-in cells; returns ngspice's output, failed or not."""
    text = (f"* mirror bench with stand-in cells\n"
            f".lib {spice.models() / 'cornerMOSlv.lib'} mos_tt\n"
            f".lib {spice.models() / 'cornerMOShv.lib'} mos_tt\n"
            f".temp 27\n.param vdd={VDD}\n"
            + MOCKS.format(slope=slope, exact=exact, fault=fault) + spice.deck_body(DECK) + "\n.end\n")
    return spice.run(folder, "mock", text)[1]


def printed(log):
    return spice.printed(log, "copy_error_pct")


@pytest.mark.parametrize("exact, expected", [
    # exact copy near the low end: the high end is larger and positive
    (0.8, [0.7, 0.7, 1.4]),
    # exact copy near the high end: the low end is larger, and the magnitude is printed
    (1.3, [0.7, 0.7, 1.4]),
])
def test_deck_prints_larger_end(tmp_path, exact, expected):
    log = run_deck(tmp_path, exact, slope=1.0)
    assert not re.search(r"(?m)^\s*Error\b", log), log[-2000:]
    assert printed(log) == pytest.approx(expected, abs=1e-6)


def test_deck_short_sweep_prints_no_figure(tmp_path):
    log = run_deck(tmp_path, 0.8, slope=1.0, fault=BREAK)
    assert re.search(r"(?m)^Error: the output sweep ended at 1\.2", log), log[-2000:]
    assert printed(log) == []


@pytest.mark.parametrize("exact, expected", [
    # the stand-ins' error at 0.9 V across the output keeps its sign
    (0.8, [0.1, 0.1, 0.2]),
    (1.3, [-0.4, -0.4, -0.8]),
])
def test_deck_prints_signed_error_at_0v9(tmp_path, exact, expected):
    log = run_deck(tmp_path, exact, slope=1.0)
    assert not re.search(r"(?m)^\s*Error\b", log), log[-2000:]
    found = [spice.printed(log, f"copy_{tag}_pct") for tag in ("bias", "fold", "sink")]
    assert found == [[pytest.approx(value, abs=1e-6)] for value in expected]
