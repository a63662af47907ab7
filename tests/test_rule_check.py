"""Tests of the LU.b and wide-metal rule check."""

import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"

spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)

# Kit layers, typed apart from the script's own table
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TOLERANCE = 0.002


def say(message):
    print(message, file=sys.stderr)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def base():
    """A tie strip and a narrow Metal1 line far from everything else."""
    return tie(0, 0, 1, 30) + [(METAL1, (-80, 0, -79.8, 5))]


def write(path, shapes, top="block", extra_tops=()):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in (top,) + tuple(extra_tops):
        cell = layout.create_cell(name)
        for (number, datatype), box in shapes:
            cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        assert value, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


def measure(tmp_path, capsys, shapes, options=()):
    path = write(tmp_path / "case.gds", shapes)
    code = rule_check.main([str(path)] + list(options))
    out = capsys.readouterr().out
    assert code == 0
    return parse(out)


def refused(capsys, arguments):
    code = rule_check.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert " = " not in captured.err
    return captured.err


def pair(layer, width, space, length=5.0, second_width=None, shift=0.0):
    """Two horizontal lines, the second above the first by a space."""
    second_width = width if second_width is None else second_width
    return [
        (layer, (0, 0, length, width)),
        (layer, (shift, width + space, shift + length, width + space + second_width)),
    ]


# Clean case

def test_clean_case(tmp_path, capsys):
    say("checking a clean block")
    nplus = [(ACTIV, (3, 10, 8, 12))]
    metal = [(METAL1, (0, 40, 5, 40.5)), (METAL1, (0, 40.8, 5, 41.3)), (METAL2, (0, 40, 5, 40.5))]
    figures = measure(tmp_path, capsys, base() + nplus + metal)
    assert figures["lub_worst_um"] == pytest.approx(7.0, abs=TOLERANCE)
    assert figures["lub_violations"] == 0
    assert figures["m1_wide_space_um"] == pytest.approx(0.3, abs=1e-6)
    assert figures["wide_metal_worst_margin_um"] == pytest.approx(0.08, abs=1e-6)
    assert figures["wide_metal_violations"] == 0
    for name in ("m1_wide", "m2_m5_wide", "m1_m5_big", "tm2_wide"):
        assert figures[f"{name}_violations"] == 0


# LU.b

@pytest.mark.parametrize("x_sign, y_sign", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
def test_lub_is_euclidean(tmp_path, capsys, x_sign, y_sign):
    say(f"checking LU.b on a diagonal 9 by 12 um offset toward ({x_sign}, {y_sign})")
    nplus = (x_sign * 4.5, y_sign * 4.5, x_sign * 9.5, y_sign * 12.5)
    box = (min(nplus[0], nplus[2]), min(nplus[1], nplus[3]), max(nplus[0], nplus[2]), max(nplus[1], nplus[3]))
    shapes = tie(-0.5, -0.5, 0.5, 0.5) + [(ACTIV, box), (METAL1, (-80, 0, -79.8, 5))]
    figures = measure(tmp_path, capsys, shapes)
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=TOLERANCE)


@pytest.mark.parametrize("reach, violations", [(19.99, 0), (20.01, 1)])
def test_lub_limit(tmp_path, capsys, reach, violations):
    say(f"checking LU.b with N+ reaching {reach} um from the tie")
    figures = measure(tmp_path, capsys, base() + [(ACTIV, (15, 10, 1 + reach, 12))])
    assert figures["lub_worst_um"] == pytest.approx(reach, abs=TOLERANCE)
    assert figures["lub_violations"] == violations


@pytest.mark.parametrize("left, right", [(12, 17), (17, 12)])
def test_lub_worst_in_both_orders(tmp_path, capsys, left, right):
    say(f"checking LU.b with N+ at {left} um left and {right} um right")
    shapes = base() + [(ACTIV, (-left, 10, -left + 2, 12)), (ACTIV, (1 + right - 2, 10, 1 + right, 12))]
    figures = measure(tmp_path, capsys, shapes)
    assert figures["lub_worst_um"] == pytest.approx(17.0, abs=TOLERANCE)
    assert figures["lub_violations"] == 0


def test_lub_inside_a_tie_ring(tmp_path, capsys):
    say("checking LU.b at the centre of a 60 um tie ring")
    ring = tie(0, 0, 60, 1) + tie(0, 59, 60, 60) + tie(0, 0, 1, 60) + tie(59, 0, 60, 60)
    shapes = ring + [(ACTIV, (29, 29, 31, 31)), (METAL1, (-80, 0, -79.8, 5))]
    figures = measure(tmp_path, capsys, shapes)
    assert figures["lub_worst_um"] == pytest.approx(29.0, abs=TOLERANCE)
    assert figures["lub_violations"] == 1


def test_lub_ignores_nwell(tmp_path, capsys):
    say("checking that N+ inside NWell is left out")
    shapes = base() + [(ACTIV, (3, 10, 8, 12)), (NWELL, (30, 0, 80, 30)), (ACTIV, (60, 10, 62, 12))]
    figures = measure(tmp_path, capsys, shapes)
    assert figures["lub_worst_um"] == pytest.approx(7.0, abs=TOLERANCE)
    assert figures["lub_violations"] == 0


@pytest.mark.parametrize("marker", [PWELL_BLOCK, NSD_BLOCK])
def test_lub_ignores_blocked_active(tmp_path, capsys, marker):
    say(f"checking that active under {marker} is left out")
    shapes = base() + [(ACTIV, (3, 10, 8, 12)), (marker, (40, 0, 80, 30)), (ACTIV, (60, 10, 62, 12))]
    figures = measure(tmp_path, capsys, shapes)
    assert figures["lub_worst_um"] == pytest.approx(7.0, abs=TOLERANCE)
    assert figures["lub_violations"] == 0


def test_lub_tap_in_nwell_is_no_tie(tmp_path, capsys):
    say("checking that a p+ tap inside NWell is no substrate tie")
    shapes = tie(0, 0, 1, 30) + [(NWELL, (-1, -1, 2, 31)), (ACTIV, (3, 10, 8, 12)), (METAL1, (-80, 0, -79.8, 5))]
    figures = measure(tmp_path, capsys, shapes)
    assert "lub_worst_um" not in figures
    assert figures["lub_violations"] == 1


# Wide-metal spacing

@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.215, 1), (0.11, 1)])
def test_metal1_wide_limit(tmp_path, capsys, space, violations):
    say(f"checking Metal1 wide lines {space} um apart")
    figures = measure(tmp_path, capsys, base() + pair(METAL1, 0.5, space))
    assert figures["m1_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m1_wide_violations"] == violations
    assert figures["wide_metal_violations"] == violations
    assert figures["wide_metal_worst_margin_um"] == pytest.approx(space - 0.22, abs=1e-6)


@pytest.mark.parametrize("width, violations", [(0.3, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, capsys, width, violations):
    say(f"checking Metal1 lines {width} um wide, 0.2 um apart")
    figures = measure(tmp_path, capsys, base() + pair(METAL1, width, 0.2))
    assert figures["m1_wide_violations"] == violations


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.01, 1)])
def test_metal1_run_threshold(tmp_path, capsys, run, violations):
    say(f"checking Metal1 wide lines 0.2 um apart over a {run} um run")
    figures = measure(tmp_path, capsys, base() + pair(METAL1, 0.5, 0.2, shift=5 - run))
    assert figures["m1_wide_violations"] == violations


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("space, violations", [(0.24, 0), (0.235, 1)])
def test_metaln_wide_limit(tmp_path, capsys, layer, space, violations):
    say(f"checking layer {layer} wide lines {space} um apart")
    figures = measure(tmp_path, capsys, base() + pair(layer, 0.4, space))
    assert figures["m2_m5_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m2_m5_wide_violations"] == violations
    assert "m1_wide_space_um" not in figures


def test_metal2_width_threshold(tmp_path, capsys):
    say("checking Metal2 lines 0.39 um wide, 0.22 um apart")
    figures = measure(tmp_path, capsys, base() + pair(METAL2, 0.39, 0.22))
    assert "m2_m5_wide_space_um" not in figures
    assert figures["m2_m5_wide_violations"] == 0


@pytest.mark.parametrize("layer", [METAL1, METAL3])
@pytest.mark.parametrize("space, violations", [(0.6, 0), (0.595, 1)])
def test_big_metal_limit(tmp_path, capsys, layer, space, violations):
    say(f"checking layer {layer} lines 10.5 um wide, {space} um apart")
    figures = measure(tmp_path, capsys, base() + pair(layer, 10.5, space, length=12))
    assert figures["m1_m5_big_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m1_m5_big_violations"] == violations
    assert figures["wide_metal_violations"] == violations


@pytest.mark.parametrize("width, run, violations", [(10.0, 12, 0), (10.5, 10.0, 0), (10.5, 10.01, 1)])
def test_big_metal_thresholds(tmp_path, capsys, width, run, violations):
    say(f"checking Metal1 lines {width} um wide over a {run} um run, 0.5 um apart")
    figures = measure(tmp_path, capsys, base() + pair(METAL1, width, 0.5, length=12, shift=12 - run))
    assert figures["m1_m5_big_violations"] == violations


@pytest.mark.parametrize("space, violations", [(5.0, 0), (4.995, 1)])
def test_topmetal2_limit(tmp_path, capsys, space, violations):
    say(f"checking TopMetal2 lines 5.5 um wide, {space} um apart")
    figures = measure(tmp_path, capsys, base() + pair(TOPMETAL2, 5.5, space, length=55))
    assert figures["tm2_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["tm2_wide_violations"] == violations


@pytest.mark.parametrize("width, run", [(5.0, 55), (5.5, 50.0)])
def test_topmetal2_thresholds(tmp_path, capsys, width, run):
    say(f"checking TopMetal2 lines {width} um wide over a {run} um run, 4 um apart")
    figures = measure(tmp_path, capsys, base() + pair(TOPMETAL2, width, 4.0, length=55, shift=55 - run))
    assert figures["tm2_wide_violations"] == 0


@pytest.mark.parametrize("below, above", [(0.25, 0.30), (0.30, 0.25)])
def test_wide_worst_in_both_orders(tmp_path, capsys, below, above):
    say(f"checking a wide Metal1 line with neighbours {below} um below and {above} um above")
    shapes = base() + [
        (METAL1, (0, 0, 5, 1)),
        (METAL1, (0, -below - 0.2, 5, -below)),
        (METAL1, (0, 1 + above, 5, 1.2 + above)),
    ]
    figures = measure(tmp_path, capsys, shapes)
    assert figures["m1_wide_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert figures["m1_wide_violations"] == 0


@pytest.mark.parametrize("metal2_space, metal4_space", [(0.26, 0.30), (0.30, 0.26)])
def test_worst_across_layers_in_both_orders(tmp_path, capsys, metal2_space, metal4_space):
    say(f"checking wide lines {metal2_space} um apart on Metal2 and {metal4_space} um apart on Metal4")
    figures = measure(tmp_path, capsys, base() + pair(METAL2, 0.5, metal2_space) + pair(METAL4, 0.5, metal4_space))
    assert figures["m2_m5_wide_space_um"] == pytest.approx(0.26, abs=1e-6)
    assert figures["m2_m5_wide_violations"] == 0


@pytest.mark.parametrize("metal1_space, metal2_space, margin", [(0.25, 0.26, 0.02), (0.23, 0.28, 0.01)])
def test_worst_margin_across_rules(tmp_path, capsys, metal1_space, metal2_space, margin):
    say(f"checking the worst margin of Metal1 at {metal1_space} um and Metal2 at {metal2_space} um")
    figures = measure(tmp_path, capsys, base() + pair(METAL1, 0.5, metal1_space) + pair(METAL2, 0.5, metal2_space))
    assert figures["wide_metal_worst_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_metal_violations"] == 0


# Inputs that must be refused

def test_missing_activ(tmp_path, capsys):
    say("checking a layout without Activ")
    path = write(tmp_path / "case.gds", pair(METAL1, 0.5, 0.3))
    assert "Activ" in refused(capsys, [path])


def test_missing_metal1(tmp_path, capsys):
    say("checking a layout without Metal1")
    path = write(tmp_path / "case.gds", tie(0, 0, 1, 30) + [(ACTIV, (3, 10, 8, 12))])
    assert "Metal1" in refused(capsys, [path])


def test_missing_file(tmp_path, capsys):
    say("checking a missing file")
    refused(capsys, [tmp_path / "absent.gds"])


def test_garbled_file(tmp_path, capsys):
    say("checking a file that is no layout")
    path = tmp_path / "case.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07garbled" * 8)
    refused(capsys, [path])


def test_truncated_file(tmp_path, capsys):
    say("checking a truncated GDS")
    path = write(tmp_path / "case.gds", base() + pair(METAL1, 0.5, 0.3))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    refused(capsys, [path])


def test_no_top_cell(tmp_path, capsys):
    say("checking a GDS with no cell")
    path = tmp_path / "case.gds"
    db.Layout().write(str(path))
    refused(capsys, [path])


def test_top_cell_choice(tmp_path, capsys):
    say("checking a GDS with two top cells")
    path = write(tmp_path / "case.gds", base() + [(ACTIV, (3, 10, 8, 12))], extra_tops=("other",))
    refused(capsys, [path])
    refused(capsys, [path, "--top", "absent"])
    assert rule_check.main([str(path), "--top", "other"]) == 0
    assert parse(capsys.readouterr().out)["lub_worst_um"] == pytest.approx(7.0, abs=TOLERANCE)


# Layouts without Activ

def test_metal5_only_layout(tmp_path, capsys):
    say("checking a Metal5-only layout with --require Metal5")
    path = write(tmp_path / "case.gds", pair(METAL5, 0.4, 0.3))
    code = rule_check.main([str(path), "--require", "Metal5"])
    captured = capsys.readouterr()
    assert code == 0
    assert "holds no Activ" in captured.err
    figures = parse(captured.out)
    assert "lub_worst_um" not in figures
    assert figures["lub_violations"] == 0
    assert figures["m2_m5_wide_space_um"] == pytest.approx(0.3, abs=1e-6)
    assert figures["wide_metal_worst_margin_um"] == pytest.approx(0.06, abs=1e-6)
    assert figures["wide_metal_violations"] == 0

    say("checking the same layout without --require")
    assert "no Activ" in refused(capsys, [path])


def test_require_unknown_layer(tmp_path, capsys):
    say("checking --require with a layer the script does not know")
    path = write(tmp_path / "case.gds", pair(METAL5, 0.4, 0.3))
    assert "unknown layer Metal9" in refused(capsys, [path, "--require", "Metal5", "Metal9"])


def test_require_missing_layer(tmp_path, capsys):
    say("checking --require Metal4 on a layout without Metal4")
    path = write(tmp_path / "case.gds", pair(METAL5, 0.4, 0.3))
    assert "no Metal4" in refused(capsys, [path, "--require", "Metal4"])


@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.24, 0)])
def test_metal5_only_wide_limit(tmp_path, capsys, space, violations):
    say(f"checking Metal5-only wide lines {space} um apart with --require Metal5")
    figures = measure(tmp_path, capsys, pair(METAL5, 0.4, space), ["--require", "Metal5"])
    assert figures["lub_violations"] == 0
    assert figures["m2_m5_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m2_m5_wide_violations"] == violations
    assert figures["wide_metal_violations"] == violations


# Netlist of the cell

def test_netlist_holds_the_cell(tmp_path, capsys):
    say("checking the netlist's cell against the GDS's top cell")
    path = write(tmp_path / "case.gds", base() + [(ACTIV, (3, 10, 8, 12))])
    good = tmp_path / "good.spice"
    good.write_text("* extracted\n.SUBCKT block A B\nm1 A B 0 0 n\n.ends\n")
    assert rule_check.main([str(path), "--netlist", str(good)]) == 0
    assert parse(capsys.readouterr().out)["lub_worst_um"] == pytest.approx(7.0, abs=TOLERANCE)

    other = tmp_path / "other.spice"
    other.write_text(".subckt blocks A B\n.ends\n.subckt other block\n.ends\n")
    assert "holds no subcircuit block" in refused(capsys, [path, "--netlist", other])
    assert "no such netlist" in refused(capsys, [path, "--netlist", tmp_path / "absent.spice"])


# Command line

def test_command_line(tmp_path):
    say("checking the command line on a clean block and a missing file")
    path = write(tmp_path / "case.gds", base() + [(ACTIV, (3, 10, 8, 12))] + pair(METAL1, 0.5, 0.215))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    figures = parse(done.stdout)
    assert figures["lub_worst_um"] == pytest.approx(7.0, abs=TOLERANCE)
    assert figures["m1_wide_violations"] == 1
    assert "rule_check:" in done.stderr

    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
