import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from caybank import rules

ROOT = Path(__file__).resolve().parent.parent

TIE = [("Activ", -60, 0, -59, 1), ("pSD", -60, 0, -59, 1)]
SMALL_METAL = [("Metal1", 100, 100, 100.2, 100.2)]


def write(path, shapes, cells=("top",)):
    library = gdstk.Library()
    for name in cells:
        cell = library.new_cell(name)
        for layer_name, x1, y1, x2, y2 in shapes:
            layer, datatype = rules.LAYERS[layer_name]
            cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def measure(path, cell=None):
    lines = rules.report(path, cell)
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures, lines


# wide line on the left, on the right, below and above
ORIENTATIONS = {
    "left": lambda x, y: (x, y),
    "right": lambda x, y: (-x, y),
    "below": lambda x, y: (y, x),
    "above": lambda x, y: (y, -x),
}


def oriented(shapes, orientation):
    turn = ORIENTATIONS[orientation]
    placed = []
    for name, x1, y1, x2, y2 in shapes:
        (ax, ay), (bx, by) = turn(x1, y1), turn(x2, y2)
        placed.append((name, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)))
    return placed


# LU.b

def tie_at(x):
    return [("Activ", x - 1, 0, x, 1), ("pSD", x - 1, 0, x, 1)]


@pytest.mark.parametrize("tie_edge, violations, margin", [(-17.9, 0, 0.1), (-18.1, 1, -0.1)])
def test_tie_distance_from_the_farthest_point(tmp_path, tie_edge, violations, margin):
    shapes = [("Activ", 0, 0, 2, 1)] + tie_at(tie_edge) + SMALL_METAL
    figures, _ = measure(write(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_margin_um"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("corner, violations, margin", [(-12.9, 0, 20 - 13.9 * 2**0.5), (-13.2, 1, 20 - 14.2 * 2**0.5)])
def test_tie_distance_is_euclidean(tmp_path, corner, violations, margin):
    shapes = [("Activ", 0, 0, 1, 1), ("Activ", corner - 1, corner - 1, corner, corner),
              ("pSD", corner - 1, corner - 1, corner, corner)] + SMALL_METAL
    figures, _ = measure(write(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_margin_um"] == pytest.approx(margin, abs=0.01)


def test_far_end_of_a_long_region_fails(tmp_path):
    shapes = [("Activ", 0, 0, 30, 1)] + tie_at(-1) + SMALL_METAL
    figures, lines = measure(write(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_margin_um"] == pytest.approx(-11.0, abs=0.01)
    assert any(line.startswith("LU.b fail") for line in lines)

    shapes += tie_at(32)
    figures, _ = measure(write(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_margin_um"] == pytest.approx(4.0, abs=0.01)


def test_nplus_inside_nwell_is_not_checked(tmp_path):
    shapes = [("Activ", 0, 0, 2, 1), ("NWell", -1, -1, 3, 2)] + tie_at(-40) + SMALL_METAL
    figures, lines = measure(write(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == 0
    assert "lu_b_margin_um" not in figures
    assert any("nothing to check" in line for line in lines)


def test_psd_activ_under_gatpoly_is_no_tie(tmp_path):
    device = [("Activ", -6, 0, -5, 1), ("pSD", -6, 0, -5, 1), ("GatPoly", -5.6, -0.5, -5.4, 1.5)]
    shapes = [("Activ", 0, 0, 2, 1)] + device + tie_at(-24) + SMALL_METAL
    figures, _ = measure(write(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_margin_um"] == pytest.approx(-6.0, abs=0.01)

    shapes = [("Activ", 0, 0, 2, 1)] + device + SMALL_METAL
    figures, lines = measure(write(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == 1
    assert "lu_b_margin_um" not in figures
    assert any("no substrate tie" in line for line in lines)


# wide-metal spacing

def beside(layer, width, spacing, run, thin=0.16):
    """A wide line from y = -1 to 4 and a thin line to its right over the given run."""
    return [(layer, 0, -1, width, 4), (layer, width + spacing, 0, width + spacing + thin, run)]


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("layer, width, spacing, run, violations, margin", [
    ("Metal1", 0.5, 0.21, 1.01, 1, -0.01),
    ("Metal1", 0.5, 0.23, 1.01, 0, 0.01),
    ("Metal1", 0.5, 0.21, 0.99, 0, None),
    ("Metal1", 0.5, 0.23, 0.99, 0, None),
    ("Metal2", 0.5, 0.23, 1.01, 1, -0.01),
    ("Metal2", 0.5, 0.25, 1.01, 0, 0.01),
    ("Metal2", 0.5, 0.23, 0.99, 0, None),
    ("Metal2", 0.5, 0.25, 0.99, 0, None),
])
def test_wide_line_spacing(tmp_path, orientation, layer, width, spacing, run, violations, margin):
    shapes = TIE + oriented(beside(layer, width, spacing, run), orientation)
    if layer != "Metal1":
        shapes += SMALL_METAL
    figures, lines = measure(write(tmp_path / "wide.gds", shapes))
    assert figures["wide_space_violations"] == violations
    if margin is None:
        assert "wide_space_margin_um" not in figures
        assert any("no wide-line spacing applies" in line for line in lines)
    else:
        assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=0.001)


@pytest.mark.parametrize("layer, width, spacing, violations, margin", [
    ("Metal1", 0.30, 0.19, 0, None),
    ("Metal1", 0.31, 0.19, 1, -0.03),
    ("Metal2", 0.39, 0.22, 0, None),
    ("Metal2", 0.40, 0.22, 1, -0.02),
])
def test_threshold_width_is_not_wide(tmp_path, layer, width, spacing, violations, margin):
    shapes = TIE + SMALL_METAL + beside(layer, width, spacing, 2)
    figures, _ = measure(write(tmp_path / "wide.gds", shapes))
    assert figures["wide_space_violations"] == violations
    assert figures.get("wide_space_margin_um") == (None if margin is None else pytest.approx(margin, abs=0.001))


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("near, far", [(0.20, 0.21), (0.21, 0.20)])
def test_worst_of_two_violations(tmp_path, orientation, near, far):
    shapes = [("Metal1", 0, -1, 0.5, 4), ("Metal1", 0.5 + near, 0, 0.66 + near, 2),
              ("Metal1", -far - 0.16, 0, -far, 2)]
    figures, lines = measure(write(tmp_path / "wide.gds", TIE + oriented(shapes, orientation)))
    assert figures["wide_space_violations"] == 2
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=0.001)
    assert sum(" fail: spacing " in line for line in lines) == 2


@pytest.mark.parametrize("layer, narrow_margin", [("Metal1", 0.28), ("Metal3", 0.26)])
@pytest.mark.parametrize("run, violations", [(10.5, 1), (9.5, 0)])
def test_very_wide_line(tmp_path, layer, narrow_margin, run, violations):
    shapes = TIE + SMALL_METAL + [(layer, 0, -1, 10.5, 12), (layer, 11, 0, 11.2, run)]
    figures, lines = measure(write(tmp_path / "wide.gds", shapes))
    assert figures["wide_space_violations"] == violations
    expected = -0.1 if violations else narrow_margin
    assert figures["wide_space_margin_um"] == pytest.approx(expected, abs=0.001)


def test_line_behind_a_neighbour_is_shielded(tmp_path):
    shapes = TIE + [("Metal1", 0, -1, 10.5, 12), ("Metal1", 10.75, 0, 10.91, 11), ("Metal1", 11.09, 0, 11.3, 11)]
    figures, _ = measure(write(tmp_path / "wide.gds", shapes))
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_margin_um"] == pytest.approx(-0.35, abs=0.001)


def test_thin_stub_of_a_wide_strap_is_not_governed(tmp_path):
    shapes = TIE + [("Metal1", 0, 0, 2, 2), ("Metal1", 2, 0.9, 5, 1.06), ("Metal1", 2.3, 1.25, 5, 1.41)]
    figures, _ = measure(write(tmp_path / "wide.gds", shapes))
    assert figures["wide_space_violations"] == 0


# command line and refusals

def test_command_line(tmp_path):
    path = write(tmp_path / "pass.gds", [("Activ", 0, 0, 2, 1)] + tie_at(-17.9) + beside("Metal1", 0.5, 0.23, 2))
    result = subprocess.run([sys.executable, "-m", "caybank.rules", str(path)], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    assert "lu_b_violations = 0" in result.stdout.splitlines()
    assert "wide_space_margin_um = 0.010" in result.stdout.splitlines()
    assert "Metal2, Metal3, Metal4, Metal5, TopMetal2" in result.stdout


def refused(capsys, argv):
    assert rules.main([str(argument) for argument in argv]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert captured.err.startswith("rules: ")


def test_refuses_missing_psd(tmp_path, capsys):
    refused(capsys, [write(tmp_path / "bare.gds", [("Activ", 0, 0, 2, 1)] + SMALL_METAL)])


def test_refuses_garbled_files(tmp_path, capsys):
    random_bytes = tmp_path / "random.gds"
    random_bytes.write_bytes(os.urandom(4096))
    refused(capsys, [random_bytes])

    whole = write(tmp_path / "whole.gds", [("Activ", 0, 0, 2, 1)] + tie_at(-5) + SMALL_METAL).read_bytes()
    for length in (len(whole) // 2, len(whole) - 4):
        truncated = tmp_path / "truncated.gds"
        truncated.write_bytes(whole[:length])
        refused(capsys, [truncated])


def test_cell_choice(tmp_path, capsys):
    shapes = [("Activ", 0, 0, 2, 1)] + tie_at(-5) + SMALL_METAL
    path = write(tmp_path / "cell.gds", shapes)
    refused(capsys, [path, "--cell", "nosuch"])

    path = write(tmp_path / "two.gds", shapes, cells=("first", "second"))
    refused(capsys, [path])
    figures, _ = measure(path, "second")
    assert figures["lu_b_violations"] == 0


def test_netlist_must_hold_the_cell(tmp_path, capsys):
    path = write(tmp_path / "cell.gds", [("Activ", 0, 0, 2, 1)] + tie_at(-5) + SMALL_METAL)
    netlist = tmp_path / "judged.spice"
    netlist.write_text("* judged\n.SUBCKT top a b\n.ends\n")
    assert rules.main([str(path), "--cell", "top", "--netlist", str(netlist)]) == 0
    assert "lu_b_violations = 0" in capsys.readouterr().out

    netlist.write_text("* judged\n.subckt other a b\n.ends\n")
    refused(capsys, [path, "--cell", "top", "--netlist", netlist])
    refused(capsys, [path, "--cell", "top", "--netlist", tmp_path / "missing.spice"])
    refused(capsys, [path, "--netlist", netlist])
