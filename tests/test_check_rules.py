import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(SCRIPTS))
import check_rules  # noqa: E402

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)
METALS = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}


def base_cell():
    # an NMOS area 7 um from its tie, a PMOS area in its well, a narrow Metal1 wire
    return [
        (ACTIV, (0, 0, 2, 1)),
        (ACTIV, (7, 0, 8, 1)),
        (PSD, (6.8, -0.2, 8.2, 1.2)),
        (NWELL, (-2, 10, 6, 16)),
        (ACTIV, (0, 12, 2, 14)),
        (PSD, (-0.5, 11.5, 2.5, 14.5)),
        (METAL1, (20, 20, 20.2, 22)),
    ]


def write_gds(path, shapes, cell="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), shape in shapes:
        if isinstance(shape, tuple):
            shape = db.DBox(*shape)
        top.shapes(layout.layer(layer, datatype)).insert(shape)
    layout.write(str(path))
    return path


def run(capsys, *args):
    code = check_rules.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    margins = {}
    notes = {}
    for line in lines[:-1]:
        if " = " in line:
            name, value = line.split(" = ")
            margins[name] = float(value)
        else:
            name, text = line.split(": ", 1)
            notes[name] = text
    return code, lines[-1], margins, notes, captured.err


def check(capsys, tmp_path, shapes):
    return run(capsys, write_gds(tmp_path / "cell.gds", shapes))


def pair(layer, y, width, space, length=5.0, neighbour_width=0.2, neighbour_length=None):
    # a wide line along x and a neighbour above it at the given spacing
    if neighbour_length is None:
        neighbour_length = length
    bottom = y + width + space
    return [
        (layer, (0, y, length, y + width)),
        (layer, (0, bottom, neighbour_length, bottom + neighbour_width)),
    ]


# clean cell

def test_clean_cell_passes(capsys, tmp_path):
    shapes = base_cell() + pair(METAL1, 3, 0.4, 0.25, neighbour_width=0.16)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 0 and last == "rules: pass" and err == ""
    assert margins == {
        "lu_b_margin_um": pytest.approx(13.0, abs=0.02),
        "m1_wide_space_margin_um": pytest.approx(0.03, abs=1e-9),
    }
    assert notes["m3_wide_space"] == "no Metal3 wider than 0.39 um"
    assert notes["m1_wide_10um_space"] == "no Metal1 wider than 10 um"
    assert notes["tm2_wide_space"] == "no TopMetal2 wider than 5 um"
    assert len(notes) == 10


def test_command_line_exit_codes(tmp_path):
    clean = write_gds(tmp_path / "clean.gds", base_cell())
    far = write_gds(tmp_path / "far.gds", base_cell() + [(ACTIV, (-14, 0, -13, 1))])
    script = str(SCRIPTS / "check_rules.py")
    passed = subprocess.run([sys.executable, script, str(clean)], capture_output=True, text=True)
    failed = subprocess.run([sys.executable, script, str(far), "TOP"], capture_output=True, text=True)
    assert passed.returncode == 0 and passed.stdout.splitlines()[-1] == "rules: pass"
    assert failed.returncode == 1 and failed.stdout.splitlines()[-1] == "rules: fail"
    assert "LU.b" in failed.stderr


# LU.b

def test_lu_b_violation_at_21_um(capsys, tmp_path):
    shapes = base_cell() + [
        (ACTIV, (0, 40, 1, 41)),
        (ACTIV, (21, 40, 22, 41)),
        (PSD, (20.8, 39.8, 22.2, 41.2)),
    ]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 1 and last == "rules: fail"
    assert margins["lu_b_margin_um"] == pytest.approx(-1.0, abs=0.02)
    assert "LU.b" in err


@pytest.mark.parametrize("distance, margin", [(20.0, 0.0), (20.001, -0.001)])
def test_lu_b_at_the_limit(capsys, tmp_path, distance, margin):
    shapes = base_cell() + [
        (ACTIV, (0, 40, 1, 41)),
        (ACTIV, (distance, 40, distance + 1, 41)),
        (PSD, (distance - 0.2, 39.8, distance + 1.2, 41.2)),
    ]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins["lu_b_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert code == (1 if margin < 0 else 0)


@pytest.mark.parametrize("corner, margin", [(13.0, -0.420), (12.0, 0.980)])
def test_lu_b_is_euclidean(capsys, tmp_path, corner, margin):
    # the worst point is diagonal from the tie corner
    shapes = base_cell() + [
        (ACTIV, (40, 40, 41, 41)),
        (PSD, (39.8, 39.8, 41.2, 41.2)),
        (ACTIV, (40 + corner, 44 + corner, 40.3 + corner, 44.3 + corner)),
    ]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins["lu_b_margin_um"] == pytest.approx(margin, abs=0.02)
    assert code == (1 if margin < 0 else 0)


def ring(outer, inner):
    polygon = db.DPolygon(db.DBox(*outer))
    polygon.insert_hole(db.DBox(*inner))
    return polygon


def test_lu_b_measures_inside_the_area(capsys, tmp_path):
    # inside a ring tie the centre of the N+ square is 24 um from the ring
    shapes = base_cell() + [
        (ACTIV, ring((75, -25, 125, 25), (76, -24, 124, 24))),
        (PSD, ring((74.8, -25.2, 125.2, 25.2), (76.2, -23.8, 123.8, 23.8))),
        (ACTIV, (77, -23, 123, 23)),
    ]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins["lu_b_margin_um"] == pytest.approx(-4.0, abs=0.02)
    assert code == 1


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_picks_the_worst_area(capsys, tmp_path, order):
    near = [(ACTIV, (0, 40, 1, 41)), (ACTIV, (15, 40, 16, 41)), (PSD, (14.8, 39.8, 16.2, 41.2))]
    far = [(ACTIV, (0, 140, 1, 141)), (ACTIV, (18, 140, 19, 141)), (PSD, (17.8, 139.8, 19.2, 141.2))]
    code, last, margins, notes, err = check(capsys, tmp_path, base_cell() + (near + far)[::order])
    assert code == 0
    assert margins["lu_b_margin_um"] == pytest.approx(2.0, abs=0.02)


def test_lu_b_ignores_activ_that_is_not_n_plus_in_pwell(capsys, tmp_path):
    # each of these lies 30 um or more from the tie and would fail if counted
    shapes = base_cell() + [
        (NWELL, (-40, -2, -30, 3)),
        (ACTIV, (-35, 0, -34, 1)),
        (ACTIV, (-35, 20, -34, 21)),
        (NSD_BLOCK, (-35.5, 19.5, -33.5, 21.5)),
        (ACTIV, (-35, 40, -34, 41)),
        (PWELL_BLOCK, (-36, 39, -33, 42)),
    ]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 0
    assert margins["lu_b_margin_um"] == pytest.approx(13.0, abs=0.02)


def test_lu_b_counts_pwell_drawn_inside_nwell(capsys, tmp_path):
    shapes = base_cell() + [
        (NWELL, (-40, -2, -30, 3)),
        (PWELL, (-36, -1, -33, 2)),
        (ACTIV, (-35, 0, -34, 1)),
    ]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 1
    assert margins["lu_b_margin_um"] == pytest.approx(-22.0, abs=0.02)


def test_lu_b_p_plus_in_nwell_is_no_tie(capsys, tmp_path):
    # the PMOS area 4 um to the left must not shorten the 7 um to the tie
    shapes = base_cell() + [
        (NWELL, (-6, -2, -3, 3)),
        (ACTIV, (-5, 0, -4, 1)),
        (PSD, (-5.5, -0.5, -3.5, 1.5)),
    ]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins["lu_b_margin_um"] == pytest.approx(13.0, abs=0.02)


def test_lu_b_without_any_tie_fails(capsys, tmp_path):
    shapes = [shape for shape in base_cell() if shape[1] not in ((7, 0, 8, 1), (6.8, -0.2, 8.2, 1.2))]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 1 and last == "rules: fail"
    assert "lu_b_margin_um" not in margins
    assert notes["lu_b"] == "N+Activ in PWell but no substrate tie"
    assert "no substrate tie" in err


# wide-metal spacing

@pytest.mark.parametrize("space, margin", [(0.20, -0.02), (0.23, 0.01)])
def test_m1_wide_space(capsys, tmp_path, space, margin):
    shapes = base_cell() + pair(METAL1, 3, 0.32, space, neighbour_width=0.16)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins["m1_wide_space_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert code == (1 if margin < 0 else 0)
    assert ("M1.e" in err) == (margin < 0)


@pytest.mark.parametrize("width, run", [(0.30, 5.0), (0.32, 1.0), (0.32, 0.99)])
def test_m1_wide_space_does_not_apply(capsys, tmp_path, width, run):
    shapes = base_cell() + pair(METAL1, 3, width, 0.20, neighbour_width=0.16, neighbour_length=run)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 0
    assert "m1_wide_space_margin_um" not in margins
    assert "m1_wide_space" in notes


@pytest.mark.parametrize("number", sorted(METALS))
@pytest.mark.parametrize("space, margin", [(0.22, -0.02), (0.25, 0.01)])
def test_metal_n_wide_space(capsys, tmp_path, number, space, margin):
    shapes = base_cell() + pair(METALS[number], 3, 0.42, space)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins[f"m{number}_wide_space_margin_um"] == pytest.approx(margin, abs=1e-9)
    others = {name for name in margins if name.startswith("m") and name != "m1_wide_space_margin_um"}
    assert others == {f"m{number}_wide_space_margin_um"}
    assert code == (1 if margin < 0 else 0)
    assert (f"M{number}.e" in err) == (margin < 0)


@pytest.mark.parametrize("space, margin", [(0.24, 0.0), (0.239, -0.001)])
def test_metal_n_wide_space_at_the_limit(capsys, tmp_path, space, margin):
    shapes = base_cell() + pair(METALS[3], 3, 0.42, space)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins["m3_wide_space_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert code == (1 if margin < 0 else 0)


def test_metal_n_wide_space_needs_run_above_1_um(capsys, tmp_path):
    shapes = base_cell() + pair(METALS[3], 3, 0.42, 0.22, neighbour_length=0.99)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 0
    assert "m3_wide_space" in notes


@pytest.mark.parametrize("order", [1, -1])
def test_metal_n_picks_the_worst_pair(capsys, tmp_path, order):
    wider = pair(METALS[3], 3, 0.42, 0.29)
    closer = [(layer, (x0 + 10, y0, x1 + 10, y1)) for layer, (x0, y0, x1, y1) in pair(METALS[3], 3, 0.42, 0.25)]
    code, last, margins, notes, err = check(capsys, tmp_path, base_cell() + (wider + closer)[::order])
    assert code == 0
    assert margins["m3_wide_space_margin_um"] == pytest.approx(0.01, abs=1e-9)


def test_two_wide_lines_face_each_other(capsys, tmp_path):
    shapes = base_cell() + pair(METALS[2], 3, 0.42, 0.22, neighbour_width=0.42)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 1
    assert margins["m2_wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-9)


@pytest.mark.parametrize("space, margin", [(0.55, -0.05), (0.62, 0.02)])
def test_metal_n_10um_space(capsys, tmp_path, space, margin):
    shapes = base_cell() + pair(METALS[2], 30, 10.5, space, length=12, neighbour_width=0.5)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins["m2_wide_10um_space_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert margins["m2_wide_space_margin_um"] == pytest.approx(space - 0.24, abs=1e-9)
    assert code == (1 if margin < 0 else 0)
    assert ("M2.f" in err) == (margin < 0)


@pytest.mark.parametrize("width, run", [(10.5, 9.9), (10.0, 12.0)])
def test_metal_n_10um_space_does_not_apply(capsys, tmp_path, width, run):
    shapes = base_cell() + pair(METALS[2], 30, width, 0.55, length=12, neighbour_width=0.5,
                                neighbour_length=run)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 0
    assert "m2_wide_10um_space" in notes
    assert margins["m2_wide_space_margin_um"] == pytest.approx(0.31, abs=1e-9)


@pytest.mark.parametrize("space, margin", [(4.5, -0.5), (5.1, 0.1)])
def test_topmetal2_wide_space(capsys, tmp_path, space, margin):
    shapes = base_cell() + pair(TOPMETAL2, 60, 6, space, length=60, neighbour_width=2)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert margins["tm2_wide_space_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert code == (1 if margin < 0 else 0)
    assert ("TM2.bR" in err) == (margin < 0)


@pytest.mark.parametrize("extra, run", [([], 49), ([(IND, (-1, 59, 61, 67))], 60)])
def test_topmetal2_wide_space_does_not_apply(capsys, tmp_path, extra, run):
    shapes = base_cell() + extra + pair(TOPMETAL2, 60, 6, 4.5, length=60, neighbour_width=2,
                                        neighbour_length=run)
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 0
    assert "tm2_wide_space" in notes


# inputs that cannot be checked

def test_missing_file_fails(capsys, tmp_path):
    code, last, margins, notes, err = run(capsys, tmp_path / "absent.gds")
    assert code == 2 and last == "rules: fail"
    assert "no such file" in err


def test_empty_file_fails(capsys, tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, last, margins, notes, err = run(capsys, path)
    assert code == 2 and last == "rules: fail"
    assert "empty" in err


def test_text_file_fails(capsys, tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    code, last, margins, notes, err = run(capsys, path)
    assert code == 2 and last == "rules: fail"
    assert "not a GDS file" in err


def test_truncated_gds_fails(capsys, tmp_path):
    path = write_gds(tmp_path / "cell.gds", base_cell())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, last, margins, notes, err = run(capsys, path)
    assert code == 2 and last == "rules: fail"
    assert "unreadable GDS" in err


def test_unknown_cell_fails(capsys, tmp_path):
    path = write_gds(tmp_path / "cell.gds", base_cell())
    code, last, margins, notes, err = run(capsys, path, "nocell")
    assert code == 2 and last == "rules: fail"
    assert "no cell named nocell" in err


def test_named_cell_is_checked(capsys, tmp_path):
    path = write_gds(tmp_path / "cell.gds", base_cell(), cell="inner")
    layout = db.Layout()
    layout.read(str(path))
    outer = layout.create_cell("outer")
    outer.insert(db.CellInstArray(layout.cell("inner").cell_index(), db.Trans(db.Point(50000, 0))))
    other = layout.create_cell("other")
    other.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    code, last, margins, notes, err = run(capsys, path)
    assert code == 2 and "2 top cells" in err
    code, last, margins, notes, err = run(capsys, path, "outer")
    assert code == 0
    assert margins["lu_b_margin_um"] == pytest.approx(13.0, abs=0.02)


@pytest.mark.parametrize("name, layer", [("Activ", ACTIV), ("pSD", PSD), ("NWell", NWELL), ("Metal1", METAL1)])
def test_missing_layer_fails(capsys, tmp_path, name, layer):
    shapes = [shape for shape in base_cell() if shape[0] != layer]
    code, last, margins, notes, err = check(capsys, tmp_path, shapes)
    assert code == 2 and last == "rules: fail"
    assert f"no shapes on {name} ({layer[0]}/{layer[1]})" in err
