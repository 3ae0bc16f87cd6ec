"""Fold mirror copy-error sigma from sign-off against a 300-sample run and a Pelgrom estimate."""

import json
import math
import re
from pathlib import Path

import pytest

import spice
from values import number
from garprim import cells
from design.ldo.budgets import mismatch_parameters

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build" / "signoff" / "garprim" / "report.json"
FIXTURE = ROOT / "tests" / "fixtures" / "mirror_fold_sigma_300.txt"
CELL = "mirror_fold_n"
ROW = "mirror_sigma_fold"
FIGURE = "copy_fold_pct"
SAMPLES = 30
FIXTURE_SAMPLES = 300

# A sigma of 30 samples spreads by about 1 / sqrt(2 * 29), 13 %, about the true
# one, and one of 300 by 4 %. A band of 30 % on the 30-sample sigma is over two of
# those spreads, and the 300-sample sigma gets 15 % for its spread and the
# estimate's own error. Both bands refuse a sigma at 0.6 of the other figure or
# at 1 / 0.6 of it, which is how far the worst magnitude over a sweep can read off.
SAMPLED = 0.30
LONG_RUN = 0.15


def agrees(value, reference, band):
    """A sigma within band of the reference, as a fraction of it; zero or negative never agrees."""
    return value > 0 and reference > 0 and abs(value / reference - 1) <= band


def sigma(values):
    """Sample standard deviation about the mean, as signoff takes it."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"a sigma needs two values or more, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# Sign-off report


def report_sigma(path, row=ROW):
    """The row's sigma over its mismatch samples from a sign-off report, in %."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `make check` or `signoff run signoff/garprim.toml` first")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        value = report["figures"][f"spec.{row}"]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path} holds no spec.{row} figure that can be read ({error!r})") from None
    # the plain item is the extracted layout's, ROW/schematic the schematic's
    text = items.get(row, {}).get("text", "")
    if not text.endswith(f"sigma of {SAMPLES} samples"):
        raise ValueError(f"{path}: the {row} item reads {text!r}, not a sigma of {SAMPLES} samples on the layout")
    return number(value, f"{path}: spec.{row}")


# Fixture of the 300-sample run


def fixture_values(path):
    """The figure's values in the fixture, after checking them against the sigma that signoff printed."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip() and line[0] != "#"]
    values = [number(line.split("=", 1)[1].strip(), f"{path}: {line!r}")
              for line in lines if line.startswith(f"{FIGURE} =")]
    if len(values) != FIXTURE_SAMPLES:
        raise ValueError(f"{path} holds {len(values)} {FIGURE} values where {FIXTURE_SAMPLES} are expected")
    rows = [re.match(rf"row {ROW}, \w+: (\S+) % .* sigma of {FIXTURE_SAMPLES} samples$", line) for line in lines]
    printed = [match[1] for match in rows if match]
    if len(printed) != 1:
        raise ValueError(f"{path} holds {len(printed)} {ROW} lines of {FIXTURE_SAMPLES} samples where one is expected")
    stated = number(printed[0], f"{path}: {ROW}")
    if abs(sigma(values) - stated) > 1e-5 * stated:
        raise ValueError(f"{path}: the values give a sigma of {sigma(values):.6f} %, not the {stated} % that signoff printed")
    return values


# Pelgrom estimate from the kit's mismatch parameters


def pelgrom(params, gm_over_id):
    """Copy-error sigma of a mirror in %.

    The kit draws, for every device, a threshold shift with a sigma of
    delvto_mm / sqrt(w l), a factor on its mobility with a sigma of
    factuo_mm / sqrt(w l), and shifts of its width and length with sigmas of
    dw_mm and dl_mm (w and l in um). Every finger is extracted as a device of its
    own, so a side of n fingers has threshold and factor sigmas over the root of its
    whole area, while the width and length terms shrink with the root of n only. The
    threshold reaches the current through gm / Id, and both sides add.
    """
    kit = mismatch_parameters(params.model)
    total = 0.0
    for units in (params.ref, params.out):
        fingers = units * params.unit_fingers
        area = fingers * params.w * params.l
        total += ((gm_over_id * kit["delvto_mm"]) ** 2 / area + kit["factuo_mm"] ** 2 / area
                  + (kit["dw_mm"] * 1e6 / params.w) ** 2 / fingers + (kit["dl_mm"] * 1e6 / params.l) ** 2 / fingers)
    return 100 * math.sqrt(total)


def kit_gm_over_id(folder, params):
    """gm / Id in 1/V of an NMOS mirror's reference side as one kit device, diode-connected at its current, at tt.

    In the bench the fold mirror's side sits at 0.32 V from drain to source rather
    than at its VGS of 0.88 V, which puts its gm / Id about 2 % lower than here.
    """
    fingers = params.ref * params.unit_fingers
    current = params.ref * params.unit_ua * 1e-6
    device = f"n.xd.n{params.model}"
    library = spice.models() / f"cornerMOS{params.oxide}.lib"
    text = (f"* {params.model} gm/Id\n.lib {library} mos_tt\n.temp 27\n"
            f"Vdd vdd 0 1.5\nXd d d 0 0 {params.model} w={params.w * fingers:g}u l={params.l:g}u ng={fingers}\n"
            f"Iref vdd d {current:g}\n"
            ".control\nset num_threads=1\nop\n"
            f"let ratio = @{device}[gm] / @{device}[ids]\necho \"gm_over_id = $&ratio\"\n"
            ".endc\n.end\n")
    code, log = spice.run(folder, "gm_over_id", text)
    found = spice.printed(log, "gm_over_id")
    if spice.failed(code, log) or len(found) != 1:
        raise RuntimeError(f"the operating point of {params.model} did not run:\n{log[-2000:]}")
    return found[0]


# Sign-off figure against the long run and the estimate


def test_sign_off_sigma_matches_long_run_and_pelgrom(tmp_path):
    params = cells.CELLS[CELL]
    bench = report_sigma(REPORT)
    long_run = sigma(fixture_values(FIXTURE))
    gm_over_id = kit_gm_over_id(tmp_path, params)
    estimate = pelgrom(params, gm_over_id)
    print(f"{CELL}: sign-off {bench:.3f} % ({SAMPLES} samples), long run {long_run:.3f} % ({FIXTURE_SAMPLES}), "
          f"Pelgrom {estimate:.3f} % at gm/Id {gm_over_id:.2f}")
    assert agrees(bench, long_run, SAMPLED), f"sign-off {bench:.3f} % against the long run's {long_run:.3f} %"
    assert agrees(bench, estimate, SAMPLED), f"sign-off {bench:.3f} % against the estimate of {estimate:.3f} %"
    assert agrees(long_run, estimate, LONG_RUN), f"long run {long_run:.3f} % against the estimate of {estimate:.3f} %"


@pytest.mark.parametrize("factor", [0.6, 1 / 0.6, 0.0, -1.0])
def test_scaled_sign_off_figure_is_refused(tmp_path, factor):
    report = json.loads(REPORT.read_text())
    report["figures"][f"spec.{ROW}"] *= factor
    copy = tmp_path / "report.json"
    copy.write_text(json.dumps(report))
    scaled = report_sigma(copy)
    long_run = sigma(fixture_values(FIXTURE))
    estimate = pelgrom(cells.CELLS[CELL], kit_gm_over_id(tmp_path, cells.CELLS[CELL]))
    assert not agrees(scaled, long_run, SAMPLED)
    assert not agrees(scaled, estimate, SAMPLED)


@pytest.mark.parametrize("factor", [0.6, 1 / 0.6])
def test_scaled_long_run_is_refused(tmp_path, factor):
    scaled = factor * sigma(fixture_values(FIXTURE))
    estimate = pelgrom(cells.CELLS[CELL], kit_gm_over_id(tmp_path, cells.CELLS[CELL]))
    assert not agrees(report_sigma(REPORT), scaled, SAMPLED)
    assert not agrees(scaled, estimate, LONG_RUN)


@pytest.mark.parametrize("value, reference, band, expected", [
    (1.299, 1.0, SAMPLED, True),
    (1.301, 1.0, SAMPLED, False),
    (0.701, 1.0, SAMPLED, True),
    (0.699, 1.0, SAMPLED, False),
    (1.149, 1.0, LONG_RUN, True),
    (1.151, 1.0, LONG_RUN, False),
    (0.851, 1.0, LONG_RUN, True),
    (0.849, 1.0, LONG_RUN, False),
    (0.0, 1.0, SAMPLED, False),
    (-1.0, -1.0, SAMPLED, False),
    (1.0, 0.0, SAMPLED, False),
])
def test_agreement_band(value, reference, band, expected):
    assert agrees(value, reference, band) is expected


# Estimate


def test_kit_parameters():
    hv = mismatch_parameters("sg13_hv_nmos")
    assert hv == pytest.approx({"delvto_mm": 0.007, "factuo_mm": 0.005, "dw_mm": 3e-9, "dl_mm": 3e-9})


def test_pelgrom_by_hand():
    params = cells.CELLS[CELL].__class__(model="sg13_hv_nmos", w=2.0, l=3.0, ref=2, out=2, unit_fingers=2)
    # a side of four 2 um by 3 um fingers, 24 um2: 0.5 %um / sqrt(24) = 0.102 %,
    # 3 nm / 2 um / 2 = 0.075 % and 3 nm / 3 um / 2 = 0.05 %, then 7 mV um * 6.5 / sqrt(24) = 0.929 %
    assert pelgrom(params, 0.0) == pytest.approx(100 * math.sqrt(2 * (0.005 ** 2 / 24 + 0.00075 ** 2 + 0.0005 ** 2)))
    assert pelgrom(params, 0.0) == pytest.approx(0.1926, abs=1e-4)
    assert pelgrom(params, 6.5) == pytest.approx(1.3275, abs=1e-4)
    # a quarter of the area doubles every term but the width and length ones
    quarter = params.__class__(model="sg13_hv_nmos", w=1.0, l=1.5, ref=2, out=2, unit_fingers=2)
    threshold = math.sqrt(pelgrom(params, 6.5) ** 2 - pelgrom(params, 0.0) ** 2)
    assert math.sqrt(pelgrom(quarter, 6.5) ** 2 - pelgrom(quarter, 0.0) ** 2) == pytest.approx(2 * threshold)


def test_unequal_sides():
    # 1:4 from one unit: the output side adds a quarter of the reference side's share
    one = cells.CELLS[CELL].__class__(model="sg13_lv_nmos", w=1.0, l=2.0, ref=1, out=1, unit_fingers=2)
    four = cells.CELLS[CELL].__class__(model="sg13_lv_nmos", w=1.0, l=2.0, ref=1, out=4, unit_fingers=2)
    assert pelgrom(four, 6.0) ** 2 == pytest.approx(pelgrom(one, 6.0) ** 2 * (1 + 1 / 4) / 2)


def test_kit_gm_over_id(tmp_path):
    # the fold mirror's side in the bench reads 6.44 at tt from its own operating point
    assert kit_gm_over_id(tmp_path, cells.CELLS[CELL]) == pytest.approx(6.55, abs=0.1)


# Sigma


@pytest.mark.parametrize("values, expected", [
    ([1.0, 2.0, 3.0, 4.0], math.sqrt(5 / 3)),
    ([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0], math.sqrt(32 / 7)),
    ([-1.5, 1.5], math.sqrt(4.5)),
    ([0.3, 0.3, 0.3], 0.0),
])
def test_sigma_of_known_values(values, expected):
    assert sigma(values) == pytest.approx(expected)
    assert sigma(reversed(values)) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [1.0]])
def test_sigma_needs_two_values(values):
    with pytest.raises(ValueError, match="two values"):
        sigma(values)


# Report reader


def write_report(folder, value=1.5, text=f"1.5 % (at most 2) at tt, sigma of {SAMPLES} samples", name=ROW):
    report = {"figures": {f"spec.{ROW}": value},
              "checks": {"spec": {"items": [{"name": name, "status": "pass", "text": text}]}}}
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_report_reader_takes_the_figure(tmp_path):
    assert report_sigma(write_report(tmp_path, 1.234)) == pytest.approx(1.234)


def test_report_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="make check"):
        report_sigma(tmp_path / "report.json")


@pytest.mark.parametrize("text", ["", "{", "\x00\x01garbage", "[]", '{"figures": {}}',
                                  '{"figures": {"spec.mirror_sigma_fold": 1.5}}'])
def test_report_garbled(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="no spec.mirror_sigma_fold"):
        report_sigma(path)


@pytest.mark.parametrize("value", ["1.5x", None, "nan", float("inf")])
def test_report_value_not_a_number(tmp_path, value):
    with pytest.raises(ValueError, match="not a number"):
        report_sigma(write_report(tmp_path, value))


@pytest.mark.parametrize("name, text", [
    (ROW, "1.5 % (at most 2) at tt, sigma of 3 samples"),
    (ROW, "1.5 % (at most 2) at tt"),
    (f"{ROW}/schematic", f"1.5 % (at most 2) at tt, sigma of {SAMPLES} samples"),
])
def test_report_wrong_item(tmp_path, name, text):
    with pytest.raises(ValueError, match=f"not a sigma of {SAMPLES} samples"):
        report_sigma(write_report(tmp_path, text=text, name=name))


# Fixture reader


def write_fixture(folder, values, stated=None, header="# generated\n"):
    stated = sigma(values) if stated is None else stated
    lines = [header, f"row {ROW}, met: {stated:.6f} % (at most 2) at tt, sigma of {FIXTURE_SAMPLES} samples\n"]
    lines += [f"{FIGURE} = {value}\n" for value in values]
    path = folder / "fixture.txt"
    path.write_text("".join(lines))
    return path


def spread(count):
    return [round(math.sin(index) * 1.7, 6) for index in range(count)]


def test_fixture_reader_takes_the_values(tmp_path):
    values = spread(FIXTURE_SAMPLES)
    assert fixture_values(write_fixture(tmp_path, values)) == pytest.approx(values)


def test_committed_fixture_reads():
    assert len(fixture_values(FIXTURE)) == FIXTURE_SAMPLES


def test_fixture_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        fixture_values(tmp_path / "fixture.txt")


@pytest.mark.parametrize("count", [FIXTURE_SAMPLES - 1, FIXTURE_SAMPLES + 1, 0])
def test_fixture_wrong_count(tmp_path, count):
    with pytest.raises(ValueError, match=f"{count} {FIGURE} values"):
        fixture_values(write_fixture(tmp_path, spread(count) if count else [], stated=1.0))


def test_fixture_garbled_value(tmp_path):
    path = write_fixture(tmp_path, spread(FIXTURE_SAMPLES))
    path.write_text(path.read_text().replace(f"{FIGURE} = ", f"{FIGURE} = x", 1))
    with pytest.raises(ValueError, match="not a number"):
        fixture_values(path)


def test_fixture_garbled_file(tmp_path):
    path = tmp_path / "fixture.txt"
    path.write_bytes(b"\x00\x01\xff garbage\n")
    with pytest.raises(ValueError, match=f"0 {FIGURE} values"):
        fixture_values(path)


def test_fixture_without_its_row_line(tmp_path):
    path = write_fixture(tmp_path, spread(FIXTURE_SAMPLES))
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("row")))
    with pytest.raises(ValueError, match="0 mirror_sigma_fold lines"):
        fixture_values(path)


@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_fixture_values_that_disagree_with_its_row_line(tmp_path, factor):
    values = spread(FIXTURE_SAMPLES)
    with pytest.raises(ValueError, match="that signoff printed"):
        fixture_values(write_fixture(tmp_path, values, stated=factor * sigma(values)))
