import contextlib
import importlib.util
import io
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
SPEC = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

# KIT LAYERS, typed here again so a wrong number in the script shows up
ACTIV = 1
PSD = 14
NWELL = 31
NBULAY = 32
METAL1 = 8
METAL2 = 10
METAL3 = 30
METAL4 = 50
METAL5 = 67
TOPMETAL2 = 134

LATCH_UP = re.compile(
    r"^LU\.b worst (\S+) um at \((\S+), (\S+)\) on Activ, limit 20 um: (pass|FAIL)$", re.M)


# DRAWING AND RUNNING

def draw(folder, shapes, name="core.gds", cells=("CORE",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name in cells:
        cell = layout.create_cell(cell_name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def run(path, *options):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = rules.main([str(path), *options])
    return returncode, stdout.getvalue(), stderr.getvalue()


def run_script(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def latch_up(stdout):
    match = LATCH_UP.search(stdout)
    assert match, stdout
    return float(match[1]), float(match[2]), float(match[3]), match[4]


def spacing(stdout, name):
    pattern = (rf"^{re.escape(name)} smallest space (\S+) um at \((\S+), (\S+)\) "
               rf"on (\w+), limit (\S+) um: (pass|FAIL)$")
    match = re.search(pattern, stdout, re.M)
    assert match, stdout
    return float(match[1]), float(match[2]), float(match[3]), match[4], match[6]


def rule_line(stdout, name):
    lines = [line for line in stdout.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1, stdout
    return lines[0]


# Activ must exist, and a lone tie gives LU.b nothing to flag
LONE_TIE = tie(-100, -100, -99, -99)


# LU.B

@pytest.mark.parametrize("gap, status, code", [(9.9, "pass", 0), (10.1, "FAIL", 1)])
def test_tie_at_the_reach(tmp_path, gap, status, code):
    # N+ spans x 0..10, the tie edge faces it at x = -gap
    path = draw(tmp_path, [(ACTIV, 0, 0, 10, 2)] + tie(-gap - 1, 0, -gap, 2))
    returncode, stdout, _ = run_script(path)
    worst, x, y, verdict = latch_up(stdout)
    assert returncode == code
    assert verdict == status
    assert worst == pytest.approx(10 + gap, abs=0.01)
    assert x == pytest.approx(10, abs=0.02)
    assert y == pytest.approx(1, abs=0.02)
    assert stdout.rstrip().endswith("rules: pass" if code == 0 else "rules: FAIL (1 violations)")


@pytest.mark.parametrize("corner, status", [
    ((-13, -13), "pass"), ((-14.6, -14.6), "FAIL"), ((-17.2, -6.6), "pass"), ((-17.62, -6.71), "FAIL")])
def test_tie_off_axis(tmp_path, corner, status):
    # Both axes are under 20 um, so only a round reach catches the FAIL cases,
    # and the 22.5 degree pair catches a coarse polygon for the round reach.
    x, y = corner
    path = draw(tmp_path, [(ACTIV, 0, 0, 1, 1)] + tie(x - 1, y - 1, x, y))
    _, stdout, _ = run(path)
    worst, where_x, where_y, verdict = latch_up(stdout)
    assert verdict == status
    assert worst == pytest.approx(math.hypot(1 - x, 1 - y), abs=0.01)
    assert (where_x, where_y) == pytest.approx((1, 1), abs=0.05)


def test_far_part_of_a_large_area(tmp_path):
    # The tie is 1 um from the near edge and 41 um from the far one.
    path = draw(tmp_path, [(ACTIV, 0, 0, 40, 2)] + tie(-2, 0, -1, 2))
    returncode, stdout, _ = run(path)
    worst, x, _, verdict = latch_up(stdout)
    assert returncode == 1
    assert verdict == "FAIL"
    assert worst == pytest.approx(41, abs=0.01)
    assert x == pytest.approx(40, abs=0.02)


@pytest.mark.parametrize("length, status", [(30, "pass"), (42, "FAIL")])
def test_worst_point_between_two_ties(tmp_path, length, status):
    # The farthest point is half-way along the area, not at a vertex.
    shapes = [(ACTIV, 0, 0, length, 1)] + tie(-2, 0, -1, 1) + tie(length + 1, 0, length + 2, 1)
    _, stdout, _ = run(draw(tmp_path, shapes))
    worst, x, y, verdict = latch_up(stdout)
    assert verdict == status
    assert worst == pytest.approx(length / 2 + 1, abs=0.01)
    assert (x, y) == pytest.approx((length / 2, 0.5), abs=0.02)


def test_butted_tie_counts_only_its_psd_part(tmp_path):
    path = draw(tmp_path, [(ACTIV, 0, 0, 30, 2), (PSD, -0.5, -0.5, 2, 2.5)])
    returncode, stdout, _ = run(path)
    worst, x, _, _ = latch_up(stdout)
    assert returncode == 1
    assert worst == pytest.approx(28, abs=0.01)
    assert x == pytest.approx(30, abs=0.02)


def test_nwell_activ_is_ignored(tmp_path):
    shapes = [(ACTIV, 0, 0, 2, 2)] + tie(-6, 0, -5, 2)
    shapes += [(ACTIV, 100, 0, 102, 2), (NWELL, 99, -1, 103, 3)]
    # p+ Activ in an NWell is not a substrate tie
    shapes += [(ACTIV, 3, 0, 4, 2), (PSD, 2.8, -0.2, 4.2, 2.2), (NWELL, 2.5, -0.5, 4.5, 2.5)]
    returncode, stdout, _ = run(draw(tmp_path, shapes))
    worst, x, _, verdict = latch_up(stdout)
    assert returncode == 0
    assert verdict == "pass"
    assert worst == pytest.approx(7, abs=0.01)
    assert x == pytest.approx(2, abs=0.02)


def test_isolated_pwell_needs_its_own_tie(tmp_path):
    shapes = [(ACTIV, 0, 0, 2, 2), (NBULAY, -3, -3, 5, 5)] + tie(8, 0, 9, 2)
    returncode, stdout, _ = run(draw(tmp_path, shapes))
    assert returncode == 1
    assert "LU.b worst: no tie for N+ Activ at (1.00, 1.00) on Activ" in stdout

    shapes += tie(3, 0, 4, 2)
    returncode, stdout, _ = run(draw(tmp_path, shapes))
    assert returncode == 0
    assert latch_up(stdout)[0] == pytest.approx(3, abs=0.01)

    # The island tie at x = 3 is nearer to the substrate N+ at x = -10 than
    # the substrate tie at x = 8, and must not serve it.
    shapes += [(ACTIV, -10, 0, -8, 2)]
    returncode, stdout, _ = run(draw(tmp_path, shapes))
    worst, x, _, _ = latch_up(stdout)
    assert returncode == 0
    assert worst == pytest.approx(18, abs=0.01)
    assert x == pytest.approx(-10, abs=0.02)


def test_no_tie_at_all(tmp_path):
    returncode, stdout, _ = run(draw(tmp_path, [(ACTIV, 0, 0, 2, 2)]))
    assert returncode == 1
    assert "no tie for N+ Activ" in stdout
    assert "rules: FAIL (1 violations)" in stdout


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_areas(tmp_path, order):
    near = [(ACTIV, 0, 0, 2, 2)] + tie(-11, 0, -10, 2)                  # 12 um
    far = [(ACTIV, 100, 0, 102, 2)] + tie(84, 0, 85, 2)                 # 17 um
    shapes = (near + far)[::order]
    returncode, stdout, _ = run(draw(tmp_path, shapes))
    worst, x, y, _ = latch_up(stdout)
    assert returncode == 0
    assert worst == pytest.approx(17, abs=0.01)
    assert (x, y) == pytest.approx((102, 1), abs=0.02)


# WIDE-METAL SPACING

def beside(layer, width, space, run=5.0, length=20.0, neighbour=0.16):
    """A wide line along x and a neighbour above it with a centred run."""
    start = (length - run) / 2
    return LONE_TIE + [(layer, 0, 0, length, width),
                          (layer, start, width + space, start + run, width + space + neighbour)]


@pytest.mark.parametrize("layer, name, limit", [
    (METAL1, "M1.e", 0.22), (METAL2, "M2.e", 0.24), (METAL3, "M3.e", 0.24),
    (METAL4, "M4.e", 0.24), (METAL5, "M5.e", 0.24)])
@pytest.mark.parametrize("margin, status", [(-0.01, "FAIL"), (0.0, "pass"), (0.01, "pass")])
def test_wide_line_space(tmp_path, layer, name, limit, margin, status):
    space = round(limit + margin, 3)
    returncode, stdout, _ = run(draw(tmp_path, beside(layer, 0.5, space)))
    found, x, y, layer_name, verdict = spacing(stdout, name)
    assert verdict == status
    assert returncode == (1 if status == "FAIL" else 0)
    assert found == pytest.approx(space, abs=1e-6)
    assert (x, y) == pytest.approx((10, 0.5 + space / 2), abs=1e-3)


def test_metal1_space_passes_on_metal1_but_not_metal2(tmp_path):
    returncode, stdout, _ = run(draw(tmp_path, beside(METAL1, 0.5, 0.23)))
    assert returncode == 0
    assert spacing(stdout, "M1.e")[4] == "pass"
    assert "M2.e no shapes on Metal2" in stdout

    returncode, stdout, _ = run(draw(tmp_path, beside(METAL2, 0.5, 0.23)))
    assert returncode == 1
    assert spacing(stdout, "M2.e")[4] == "FAIL"
    assert "M1.e no shapes on Metal1" in stdout


@pytest.mark.parametrize("layer, name, width, wide", [
    (METAL1, "M1.e", 0.30, False), (METAL1, "M1.e", 0.32, True),
    (METAL2, "M2.e", 0.39, False), (METAL2, "M2.e", 0.40, True)])
def test_width_threshold(tmp_path, layer, name, width, wide):
    returncode, stdout, _ = run(draw(tmp_path, beside(layer, width, 0.2)))
    if wide:
        assert returncode == 1
        assert spacing(stdout, name)[0] == pytest.approx(0.2, abs=1e-6)
    else:
        layer_name = "Metal1" if layer == METAL1 else "Metal2"
        assert returncode == 0
        assert rule_line(stdout, name) == f"{name} no line on {layer_name} wider than {width:g} um"


@pytest.mark.parametrize("run_length, status", [(0.9, "pass"), (1.1, "FAIL")])
def test_parallel_run_threshold(tmp_path, run_length, status):
    returncode, stdout, _ = run(draw(tmp_path, beside(METAL1, 0.5, 0.2, run=run_length)))
    if status == "pass":
        assert returncode == 0
        assert rule_line(stdout, "M1.e").startswith("M1.e nothing within 1.1 um")
    else:
        assert returncode == 1
        assert spacing(stdout, "M1.e")[0] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("layer, prefix", [(METAL1, "M1"), (METAL3, "M3")])
@pytest.mark.parametrize("width, space, run_length, status", [
    (12, 0.5, 20, "FAIL"), (12, 0.62, 20, "pass"), (12, 0.5, 9, "pass"), (9.5, 0.5, 20, "pass")])
def test_very_wide_line(tmp_path, layer, prefix, width, space, run_length, status):
    shapes = beside(layer, width, space, run=run_length, length=30, neighbour=0.3)
    returncode, stdout, _ = run(draw(tmp_path, shapes))
    assert returncode == (1 if status == "FAIL" else 0)
    assert spacing(stdout, prefix + ".e")[4] == "pass"
    line = rule_line(stdout, prefix + ".f")
    if width < 10:
        assert "wider than 10 um" in line and "smallest" not in line
    elif run_length < 10:
        assert line.startswith(f"{prefix}.f nothing within 3 um")
    else:
        found, _, _, _, verdict = spacing(stdout, prefix + ".f")
        assert verdict == status
        assert found == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("space, run_length, status", [(4.5, 60, "FAIL"), (5.2, 60, "pass"),
                                                      (4.5, 40, "pass")])
def test_topmetal2(tmp_path, space, run_length, status):
    shapes = beside(TOPMETAL2, 6, space, run=run_length, length=80, neighbour=2)
    returncode, stdout, _ = run(draw(tmp_path, shapes))
    assert returncode == (1 if status == "FAIL" else 0)
    if run_length > 50:
        found, _, _, layer_name, verdict = spacing(stdout, "TM2.bR")
        assert (found, layer_name, verdict) == (pytest.approx(space, abs=1e-6), "TopMetal2", status)
    else:
        assert rule_line(stdout, "TM2.bR").startswith("TM2.bR nothing within 25 um")


def test_narrow_lines_at_minimum_space(tmp_path):
    shapes = LONE_TIE + [(METAL1, 0, 0, 20, 0.16), (METAL1, 0, 0.34, 20, 0.5)]
    returncode, stdout, _ = run(draw(tmp_path, shapes))
    assert returncode == 0
    assert rule_line(stdout, "M1.e") == "M1.e no line on Metal1 wider than 0.3 um"
    assert stdout.rstrip().endswith("rules: pass")


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_of_two_spaces(tmp_path, order):
    wide = [(METAL2, 0, 0, 40, 1)]
    near = [(METAL2, 30, 1.21, 35, 1.41)]      # 0.21
    far = [(METAL2, 5, 1.23, 10, 1.43)]        # 0.23
    returncode, stdout, _ = run(draw(tmp_path, LONE_TIE + wide + (near + far)[::order]))
    found, x, y, _, verdict = spacing(stdout, "M2.e")
    assert returncode == 1
    assert found == pytest.approx(0.21, abs=1e-6)
    assert (x, y) == pytest.approx((32.5, 1.105), abs=1e-3)
    assert "rules: FAIL (2 violations)" in stdout


# UNREADABLE INPUT

def test_missing_file(tmp_path):
    returncode, stdout, stderr = run_script(tmp_path / "none.gds")
    assert returncode == 2
    assert "cannot open" in stderr and "none.gds" in stderr
    assert stdout == ""


@pytest.mark.parametrize("head, message", [
    (b"", "is not a GDS stream"), (b"\x00\x06\x00\x02", "cannot read")])
def test_garbled_file(tmp_path, head, message):
    path = tmp_path / "noise.gds"
    path.write_bytes(head + random.Random(7).randbytes(4096))
    returncode, stdout, stderr = run_script(path)
    assert returncode == 2
    assert message in stderr
    # the reader may print its own warnings, but no result
    assert "LU.b" not in stdout and "rules:" not in stdout


def test_empty_top_cell(tmp_path):
    returncode, stdout, stderr = run_script(draw(tmp_path, []))
    assert returncode == 2
    assert "cell CORE has no Activ (1/0)" in stderr
    assert stdout == ""


def test_two_top_cells(tmp_path):
    path = draw(tmp_path, [(ACTIV, 0, 0, 2, 2)] + tie(-3, 0, -2, 2), cells=("OTHER", "CORE"))
    returncode, stdout, stderr = run_script(path)
    assert returncode == 2
    assert "2 top cells (CORE, OTHER)" in stderr and "--top" in stderr
    assert stdout == ""

    returncode, stdout, _ = run_script(path, "--top", "CORE")
    assert returncode == 0
    assert latch_up(stdout)[0] == pytest.approx(4, abs=0.01)

    returncode, _, stderr = run_script(path, "--top", "MISSING")
    assert returncode == 2
    assert "no cell named MISSING" in stderr
