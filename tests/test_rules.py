import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

# The klayout module may live only in the interpreter of PYTHON_EXE, so both the writer and the script run
# there, or in the one that LAYOUT_PYTHON names, as in the Makefile.
PYTHON = os.environ.get("LAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable

WRITER = """
import json, sys
import klayout.db as db
path, cell_name, boxes = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)
for layer, datatype, left, bottom, right, top in boxes:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
layout.write(path)
"""

ACTIV = (1, 0)
CONTACT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def box(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def write(path, boxes, cell="ota"):
    done = subprocess.run([PYTHON, "-c", WRITER], input=json.dumps([str(path), cell, boxes]),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert path.stat().st_size > 0
    return path


def run(path, *options):
    options = options or ("--cell", "ota")
    return subprocess.run([PYTHON, str(SCRIPT), str(path), *options], capture_output=True, text=True, timeout=120, cwd=ROOT)


def figures(path):
    done = run(path)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, value = (part.strip() for part in line.split("="))
        assert name not in found
        found[name] = value
    return found


def tie(x, y):
    """A 1 um substrate tie with its contact, lower left corner at x, y."""
    return [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            box(CONTACT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x, y, length):
    return [box(ACTIV, x, y, x + length, y + 1)]


def pair(x, y, space):
    """A wide Metal2 line and a narrow one beside it, 5 um long, space apart."""
    return [box(METAL2, x, y, x + 1, y + 5), box(METAL2, x + 1 + space, y, x + 1.2 + space, y + 5)]


def test_distance_to_one_tie(tmp_path):
    # the tie's right edge is at x = 1 and the far end of the N+ area at x = 6
    shapes = tie(0, 0) + nplus(1.5, 0, 4.5)
    found = figures(write(tmp_path / "one.gds", shapes))
    assert float(found["lub_um"]) == pytest.approx(5.0, abs=0.01)


def test_the_worst_of_two_areas_in_either_order(tmp_path):
    near = tie(0, 0) + nplus(1.5, 0, 2)
    far = tie(0, 0) + nplus(1.5, 0, 6)

    def moved(shapes, y):
        return [[layer, datatype, left, bottom + y, right, top + y] for layer, datatype, left, bottom, right, top in shapes]

    for first, second in ((near, far), (far, near)):
        shapes = moved(first, 0) + moved(second, 30)
        found = figures(write(tmp_path / "two.gds", shapes))
        assert float(found["lub_um"]) == pytest.approx(6.5, abs=0.01)


def test_n_plus_in_a_well_or_under_psd_is_not_counted(tmp_path):
    shapes = tie(0, 0) + nplus(1.5, 0, 2)
    shapes += [box(ACTIV, 0, 10, 40, 11), box(NWELL, -1, 9, 41, 12)]
    shapes += [box(ACTIV, 0, 20, 40, 21), box(PSD, -1, 19, 41, 22)]
    found = figures(write(tmp_path / "well.gds", shapes))
    assert float(found["lub_um"]) == pytest.approx(2.5, abs=0.01)


def test_a_tie_without_a_contact_does_not_count(tmp_path):
    # counted, the bare pSD Activ at x = 4 would halve the distance
    shapes = tie(0, 0) + nplus(1.5, 0, 2) + [box(ACTIV, 4, 0, 5, 1), box(PSD, 3.8, -0.2, 5.2, 1.2)]
    found = figures(write(tmp_path / "uncontacted.gds", shapes))
    assert float(found["lub_um"]) == pytest.approx(2.5, abs=0.01)


def test_n_plus_without_a_tie_fails(tmp_path):
    done = run(write(tmp_path / "untied.gds", nplus(0, 0, 3)))
    assert done.returncode == 1
    assert "lub_um = missing" in done.stdout
    assert "lub missed" in done.stderr


def test_n_plus_beyond_the_limit_fails(tmp_path):
    # a far end 25 um from the tie
    done = run(write(tmp_path / "far.gds", tie(0, 0) + nplus(1, 0, 25)))
    assert done.returncode == 1
    assert "lub missed" in done.stderr


def test_a_space_below_the_rule_fails(tmp_path):
    done = run(write(tmp_path / "close.gds", pair(0, 0, 0.2)))
    assert done.returncode == 1
    assert "wide_space_m2_e_um = 0.2000" in done.stdout
    assert "m2_e missed" in done.stderr


def test_space_beside_a_wide_line(tmp_path):
    found = figures(write(tmp_path / "wide.gds", pair(0, 0, 0.3)))
    assert float(found["wide_space_m2_e_um"]) == pytest.approx(0.3, abs=0.001)


def test_space_between_two_wide_lines(tmp_path):
    shapes = [box(METAL1, 0, 0, 1, 5), box(METAL1, 1.25, 0, 2.25, 5)]
    found = figures(write(tmp_path / "wide_pair.gds", shapes))
    assert float(found["wide_space_m1_e_um"]) == pytest.approx(0.25, abs=0.001)


def test_the_smallest_of_two_spaces_in_either_order(tmp_path):
    for first, second in ((0.3, 0.6), (0.6, 0.3)):
        shapes = pair(0, 0, first) + pair(20, 0, second)
        found = figures(write(tmp_path / "spaces.gds", shapes))
        assert float(found["wide_space_m2_e_um"]) == pytest.approx(0.3, abs=0.001)


def test_a_short_run_is_not_counted(tmp_path):
    shapes = [box(METAL2, 0, 0, 1, 5), box(METAL2, 1.3, 0, 1.5, 0.9)]
    found = figures(write(tmp_path / "short.gds", shapes))
    assert float(found["wide_space_m2_e_um"]) == pytest.approx(2.4)


def test_a_layer_without_a_wide_line_does_not_apply(tmp_path):
    path = write(tmp_path / "narrow.gds", pair(0, 0, 0.3))
    found = figures(path)
    comments = run(path).stdout.splitlines()
    for name in ("wide_space_m2_f_um", "wide_space_m1_e_um", "wide_space_tm2_br_um"):
        assert name not in found
        assert f"# {name} = n/a" in comments
    assert float(found["wide_space_m2_e_um"]) == pytest.approx(0.3, abs=0.001)


def test_a_missing_gds_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert "=" not in done.stdout


def test_an_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    done = run(path)
    assert done.returncode != 0
    assert "empty" in done.stderr


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_a_garbled_gds_fails(tmp_path, damage):
    path = tmp_path / "garbled.gds"
    if damage == "text":
        path.write_bytes(b"this is no stream file\n" * 40)
    else:
        whole = write(tmp_path / "whole.gds", pair(0, 0, 0.3)).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    done = run(path)
    assert done.returncode != 0
    assert "rules:" in done.stderr
    assert "=" not in done.stdout


def test_a_gds_without_the_top_cell_fails(tmp_path):
    path = write(tmp_path / "other.gds", pair(0, 0, 0.3), cell="other")
    done = run(path)
    assert done.returncode != 0
    assert "no top cell ota" in done.stderr


def test_each_of_several_files_is_judged(tmp_path):
    near = write(tmp_path / "near.gds", tie(0, 0) + nplus(1, 0, 5), cell="near")
    far = write(tmp_path / "far.gds", tie(0, 0) + nplus(1, 0, 25), cell="far")
    done = subprocess.run([PYTHON, str(SCRIPT), str(near), str(far)], capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert done.returncode == 1
    assert f"lub missed in {far}" in done.stderr and str(near) not in done.stderr
    assert len([line for line in done.stdout.splitlines() if line.startswith("lub_um =")]) == 2


def test_a_file_whose_top_cell_is_not_its_name_fails(tmp_path):
    path = write(tmp_path / "named.gds", tie(0, 0) + nplus(1, 0, 5), cell="other")
    done = subprocess.run([PYTHON, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert done.returncode != 0
    assert "no top cell named (top cells: other)" in done.stderr
    assert "=" not in done.stdout
