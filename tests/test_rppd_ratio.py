"""Divider ratio from sign-off and from the extracted strings, against hand figures from the rppd model."""

import math
import re
from pathlib import Path

import pytest

import spice
from garprim import cells, rppd
from values import VALUES, layout_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "rppd.sp"
EXTRACTED = ROOT / "build" / "signoff" / "garprim" / "netlists"
WHERE = "tt, 3sigma of 30 samples"
SAMPLES = 30

# rppd at tt, from the kit's model: sheet resistance, width offset, bend corner
# factor, head resistance per end, and the mismatch of sheet resistance (% for
# 1 um2), width and length (um)
SHEET = 260.0
WIDTH_OFFSET = 0.006
KAPPA = 1.85
HEAD_OHM_UM = 35.0
MISMATCH_SHEET = 1.5
MISMATCH_W = 0.01
MISMATCH_L = 0.01

SPREAD_TOLERANCE = 0.25
OHM_TOLERANCE = 0.03
SYSTEMATIC_TOLERANCE = 0.30


# Hand figures

def squares(params, count):
    """Model length of one segment in um: the legs, the two heads' clearance runs, and the bends."""
    weff = params.w + WIDTH_OFFSET
    straight = count * params.l + 2 * (params.w + rppd.CLEAR)
    return straight + (count - 1) * (2 / KAPPA * weff + rppd.GAP)


def segment_ohms(params, count):
    weff = params.w + WIDTH_OFFSET
    return SHEET * squares(params, count) / weff + 2 * HEAD_OHM_UM / params.w


def segment_sigma(params, count):
    """Relative sigma of one segment; each term falls with the square root of the device's size."""
    weff, leff = params.w + WIDTH_OFFSET, squares(params, count)
    return math.sqrt((MISMATCH_SHEET / 100) ** 2 / (weff * leff)
                     + (MISMATCH_W / weff) ** 2 / leff + (MISMATCH_L / leff) ** 2 / weff)


def halves(params):
    taps = dict(params.taps)
    return params.segments[taps["VSENSE"]:taps["FB"]], params.segments[taps["FB"]:taps["VSS"]]


def hand():
    params = cells.CELLS["rppd_divider"]
    upper, lower = halves(params)
    drawn = sum(upper) / sum(lower)
    rf1 = sum(segment_ohms(params, count) for count in upper)
    rf2 = sum(segment_ohms(params, count) for count in lower)

    def spread(counts, total):
        return math.sqrt(sum((segment_sigma(params, count) * segment_ohms(params, count)) ** 2 for count in counts)) / total

    sigma = 100 * math.hypot(spread(upper, rf1), spread(lower, rf2))
    filter_params = cells.CELLS["rppd_filter"]
    middle = dict(filter_params.taps)["M"]
    return {"rf1": rf1, "rf2": rf2, "error": 100 * (rf1 / rf2 / drawn - 1), "sigma": sigma,
            "filter_am": sum(segment_ohms(filter_params, count) for count in filter_params.segments[:middle]),
            "filter_mb": sum(segment_ohms(filter_params, count) for count in filter_params.segments[middle:])}


def within(found, expected, tolerance):
    return found * expected > 0 and abs(found - expected) <= tolerance * abs(expected)


# Sign-off figure

def bench_statistics(path):
    """Mean and sigma of the ratio error at tt from the 3sigma pair that sign-off writes, in %."""
    found = layout_figures(path, "string_ratio", WHERE)
    if len(found) != 2:
        raise ValueError(f"{path} holds {len(found)} string_ratio lines at {WHERE!r} where two are expected")
    low, high = found
    if not low < high:
        raise ValueError(f"{path}: string_ratio reads {low} and {high}, not mean - 3 sigma and mean + 3 sigma")
    return (low + high) / 2, (high - low) / 6


def test_hand_figures_of_the_divider():
    figures = hand()
    print({name: round(value, 5) for name, value in figures.items()})
    assert 0.08 < figures["sigma"] < 0.16
    assert abs(figures["error"]) < 0.05


def test_signoff_spread_matches_the_kit_mismatch():
    mean, sigma = bench_statistics(VALUES)
    figures = hand()
    print(f"sign-off sigma {sigma:.4f} %, hand {figures['sigma']:.4f} %; mean {mean:+.4f} %, hand {figures['error']:+.4f} %")
    assert within(sigma, figures["sigma"], SPREAD_TOLERANCE)
    # the sample mean wanders by sigma / sqrt(30), about 0.02 %
    assert abs(mean - figures["error"]) <= 3 * figures["sigma"] / math.sqrt(SAMPLES)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_spread_is_refused(factor):
    assert not within(factor * hand()["sigma"], hand()["sigma"], SPREAD_TOLERANCE)


# Values reader

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def ratio_lines(values, where=WHERE, netlist="layout"):
    return [f'string_ratio,"{where}",{value},%,{netlist}' for value in values]


def test_reader_takes_mean_and_sigma(tmp_path):
    path = write_values(tmp_path, ratio_lines([-0.377, 0.330]) + ["pass_ron,tt,0.59,Ohm,layout"])
    mean, sigma = bench_statistics(path)
    assert mean == pytest.approx(-0.0235) and sigma == pytest.approx(0.11783, abs=1e-5)


def test_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff run signoff/garprim.toml"):
        bench_statistics(tmp_path / "values.csv")


@pytest.mark.parametrize("lines, word", [
    (["pass_ron,tt,0.59,Ohm,layout"], "0 string_ratio lines"),
    (ratio_lines([0.33]), "1 string_ratio lines"),
    (ratio_lines([0.33, -0.37]), "not mean - 3 sigma"),
    (ratio_lines([-0.37, 0.33], where="tt"), "0 string_ratio lines"),
])
def test_reader_wrong_rows(tmp_path, lines, word):
    with pytest.raises(ValueError, match=word):
        bench_statistics(write_values(tmp_path, lines))


@pytest.mark.parametrize("text", ["", "\x00\x01garbage\n", "row;where;value\nstring_ratio;tt;0.3\n"])
def test_reader_garbled_table(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        bench_statistics(path)


def test_reader_schematic_figure(tmp_path):
    with pytest.raises(ValueError, match="not the layout"):
        bench_statistics(write_values(tmp_path, ratio_lines([-0.37, 0.33], netlist="schematic")))


# Bench deck on the extracted strings

def run_deck(folder, cells_text, vdd=1.5):
    """The bench deck at tt with the given subcircuits; returns its figures, and raises on any failure."""
    text = (f"* rppd bench\n.lib {spice.models() / 'cornerRES.lib'} res_typ\n.temp 27\n.param vdd={vdd}\n"
            + cells_text + spice.deck_body(DECK) + "\n.end\n")
    code, log = spice.run(folder, "bench", text)
    if spice.failed(code, log):
        raise RuntimeError(f"ngspice failed on the rppd bench:\n{log[-2000:]}")
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
    wanted = ("ratio_error_pct", "rf1_kohm", "rf2_kohm", "filter_am_kohm", "filter_mb_kohm")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RuntimeError(f"the rppd bench printed no {', '.join(missing)}:\n{log[-2000:]}")
    return found


def extracted():
    texts = []
    for cell in ("rppd_divider", "rppd_filter"):
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run `signoff run signoff/garprim.toml` first")
        texts.append(path.read_text())
    return "\n".join(texts) + "\n"


def test_extracted_divider_against_hand(tmp_path):
    found = run_deck(tmp_path, extracted())
    figures = hand()
    print(f"RF1 {found['rf1_kohm']:.2f} kOhm (hand {figures['rf1'] / 1e3:.2f}), "
          f"RF2 {found['rf2_kohm']:.2f} kOhm (hand {figures['rf2'] / 1e3:.2f}), "
          f"error {found['ratio_error_pct']:+.4f} % (hand {figures['error']:+.4f} %), "
          f"filter {found['filter_am_kohm']:.2f} and {found['filter_mb_kohm']:.2f} kOhm (hand {figures['filter_am'] / 1e3:.2f})")
    assert within(found["rf1_kohm"], figures["rf1"] / 1e3, OHM_TOLERANCE)
    assert within(found["rf2_kohm"], figures["rf2"] / 1e3, OHM_TOLERANCE)
    assert within(found["filter_am_kohm"], figures["filter_am"] / 1e3, OHM_TOLERANCE)
    assert within(found["filter_mb_kohm"], figures["filter_mb"] / 1e3, OHM_TOLERANCE)
    assert within(found["ratio_error_pct"], figures["error"], SYSTEMATIC_TOLERANCE)


# Stand-in strings of ideal resistors, RF1 off its drawn value by {offset} %
STAND_INS = """\
.subckt rppd_divider VSENSE FB VSS
R1 VSENSE FB {{38k * (1 + {offset} / 100)}}
R2 FB VSS 43k
.ends
.subckt rppd_filter A M B VSS
R1 A M 50k
R2 M B 51k
.ends
"""


@pytest.mark.parametrize("offset", [-0.3, 0.3, 0.0])
def test_deck_prints_the_signed_error(tmp_path, offset):
    found = run_deck(tmp_path, STAND_INS.format(offset=offset))
    assert found["ratio_error_pct"] == pytest.approx(offset, abs=1e-6)
    assert (found["rf1_kohm"], found["rf2_kohm"]) == pytest.approx((38 * (1 + offset / 100), 43))
    assert (found["filter_am_kohm"], found["filter_mb_kohm"]) == pytest.approx((50, 51))


def test_deck_ratio_is_the_divider_as_drawn():
    upper, lower = halves(cells.CELLS["rppd_divider"])
    assert re.search(rf"(?m)^let drawn = {sum(upper)} / {sum(lower)}$", DECK.read_text())
    assert re.search(r"(?m)^Xdiv vsense fb vss rppd_divider$", DECK.read_text())
    assert [port for port, _ in rppd.port_directions(cells.CELLS["rppd_divider"])] == ["VSENSE", "FB", "VSS"]
    assert [port for port, _ in rppd.port_directions(cells.CELLS["rppd_filter"])] == ["A", "M", "B", "VSS"]


@pytest.mark.parametrize("found, expected, tolerance, agrees", [
    (0.118, 0.118, 0.25, True),
    (0.146, 0.118, 0.25, True),
    (0.15, 0.118, 0.25, False),
    (0.09, 0.118, 0.25, True),
    (0.088, 0.118, 0.25, False),
    (-0.014, 0.015, 0.30, False),
    (0.015, -0.014, 0.30, False),
    (0.0, 0.015, 0.30, False),
])
def test_agreement_band(found, expected, tolerance, agrees):
    assert within(found, expected, tolerance) is agrees

