# =============================================================================
# test_rules.py    known-answer layouts for the own rule script
# =============================================================================

import klayout.db as db
import pytest

from alyra import rules

LAYERS = rules.layer_table()


def box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def write(path, shapes, top="TOP"):
    """shapes: (layer key, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for key, *corners in shapes:
        index = layout.layer(*LAYERS[key])
        cell.shapes(index).insert(box(*corners))
    layout.write(str(path))
    return path


def nmos_and_tie(gap):
    """A 1 um N+ square, and a contacted tie whose near edge is gap um from it."""
    return [
        ("Activ", 0, 0, 1, 1),
        ("Activ", gap, 0, gap + 1, 1),
        ("pSD", gap - 0.2, -0.2, gap + 1.2, 1.2),
        ("Cont", gap + 0.42, 0.42, gap + 0.58, 0.58),
        ("Metal1", gap + 0.36, 0.33, gap + 0.64, 0.67),
    ]


def wide_pair(layer, width, space, length=5.0, run=None, neighbour=0.2):
    """A wide line and a narrow neighbour space um beside it, run um alongside."""
    run = length if run is None else run
    return [
        (layer, 0, 0, width, length),
        (layer, width + space, 0, width + space + neighbour, run),
    ]


def result(tmp_path, shapes):
    return rules.check(write(tmp_path / "case.gds", shapes))


def spacing(found, layer):
    return next(item for item in found.spacing if item.layer == layer)


# -----------------------------------------------------------------------------
# Kit layer table
# -----------------------------------------------------------------------------

def test_layer_numbers_come_from_the_kit():
    assert LAYERS["Activ"] == (1, 0)
    assert LAYERS["pSD"] == (14, 0)
    assert LAYERS["NWell"] == (31, 0)
    assert LAYERS["Cont"] == (6, 0)
    assert LAYERS["Metal1"] == (8, 0)
    assert LAYERS["TopMetal2"] == (134, 0)


def test_missing_layer_table_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.layer_table(tmp_path / "nokit.lyp")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError):
        rules.layer_table()


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def test_tie_at_19_um_passes(tmp_path):
    found = result(tmp_path, nmos_and_tie(19))
    assert found.latch_up.violations == 0
    assert found.latch_up.farthest_um == pytest.approx(19, abs=0.02)
    assert found.violations == 0


def test_tie_at_21_um_fails(tmp_path):
    found = result(tmp_path, nmos_and_tie(21))
    assert found.latch_up.violations == 1
    assert found.latch_up.farthest_um == pytest.approx(21, abs=0.02)


def test_farthest_part_of_a_long_area_counts(tmp_path):
    shapes = nmos_and_tie(2) + [("Activ", -25, 0, 0, 1)]
    found = result(tmp_path, shapes)
    assert found.latch_up.violations == 1
    assert found.latch_up.farthest_um == pytest.approx(27, abs=0.02)


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = nmos_and_tie(5) + [("NWell", 4, -1, 7, 2)]
    found = result(tmp_path, shapes)
    assert found.latch_up.ties == 0
    assert found.latch_up.violations == 1


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [shape for shape in nmos_and_tie(5) if shape[0] != "Cont"]
    assert result(tmp_path, shapes).latch_up.violations == 1


def test_n_plus_inside_a_well_is_left_out(tmp_path):
    shapes = nmos_and_tie(5) + [("Activ", 100, 0, 101, 1), ("NWell", 99, -1, 102, 2)]
    found = result(tmp_path, shapes)
    assert found.latch_up.nplus_areas == 1
    assert found.latch_up.violations == 0


def test_no_n_plus_fails(tmp_path):
    shapes = [shape for shape in nmos_and_tie(5) if shape[1:] != (0, 0, 1, 1)]
    with pytest.raises(rules.RuleError, match="no N\\+"):
        result(tmp_path, shapes)


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, space", [
    ("Metal1", 0.5, 0.22),
    ("Metal3", 0.5, 0.24),
    ("Metal5", 0.5, 0.24),
])
def test_neighbour_at_the_spacing_passes(tmp_path, layer, width, space):
    found = result(tmp_path, nmos_and_tie(5) + wide_pair(layer, width, space))
    assert spacing(found, layer).wide_lines == 1
    assert spacing(found, layer).violations == 0


@pytest.mark.parametrize("layer, width, space", [
    ("Metal1", 0.5, 0.21),
    ("Metal3", 0.5, 0.23),
    ("Metal5", 0.5, 0.23),
])
def test_neighbour_10_nm_inside_fails(tmp_path, layer, width, space):
    found = result(tmp_path, nmos_and_tie(5) + wide_pair(layer, width, space))
    assert spacing(found, layer).violations == 1
    assert found.violations == 1


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    found = result(tmp_path, nmos_and_tie(5) + wide_pair("Metal1", 0.3, 0.18))
    assert spacing(found, "Metal1").wide_lines == 0
    assert spacing(found, "Metal1").violations == 0


def test_metal2_threshold_is_its_own(tmp_path):
    found = result(tmp_path, nmos_and_tie(5) + wide_pair("Metal2", 0.39, 0.2))
    assert spacing(found, "Metal2").violations == 0
    found = result(tmp_path, nmos_and_tie(5) + wide_pair("Metal2", 0.40, 0.23))
    assert spacing(found, "Metal2").violations == 1


@pytest.mark.parametrize("run, violations", [(0.99, 0), (1.0, 0), (1.01, 1)])
def test_parallel_run_above_1_um(tmp_path, run, violations):
    found = result(tmp_path, nmos_and_tie(5) + wide_pair("Metal1", 0.5, 0.2, run=run))
    assert spacing(found, "Metal1").violations == violations


@pytest.mark.parametrize("space, violations", [(0.60, 0), (0.59, 1)])
def test_wide_and_long_needs_0_6_um(tmp_path, space, violations):
    shapes = nmos_and_tie(5) + wide_pair("Metal2", 12, space, length=20, neighbour=1)
    assert spacing(result(tmp_path, shapes), "Metal2").violations == violations


def test_wide_line_with_a_10_um_run_needs_only_the_narrow_rule(tmp_path):
    shapes = nmos_and_tie(5) + wide_pair("Metal4", 12, 0.3, length=20, run=10, neighbour=1)
    assert spacing(result(tmp_path, shapes), "Metal4").violations == 0


@pytest.mark.parametrize("space, violations", [(5.0, 0), (4.99, 1)])
def test_top_metal2_beside_a_5_um_line(tmp_path, space, violations):
    shapes = nmos_and_tie(5) + wide_pair("TopMetal2", 6, space, length=60, neighbour=2)
    assert spacing(result(tmp_path, shapes), "TopMetal2").violations == violations


def test_top_metal2_run_of_50_um_passes(tmp_path):
    shapes = nmos_and_tie(5) + wide_pair("TopMetal2", 6, 3, length=60, run=50, neighbour=2)
    assert spacing(result(tmp_path, shapes), "TopMetal2").violations == 0


def test_two_wide_lines_count_once(tmp_path):
    shapes = nmos_and_tie(5) + wide_pair("Metal1", 0.5, 0.2, neighbour=0.5)
    assert spacing(result(tmp_path, shapes), "Metal1").violations == 1


def test_notch_inside_one_wide_line_fails(tmp_path):
    shapes = nmos_and_tie(5) + [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.7, 0, 0.9, 5), ("Metal1", 0, 5, 0.9, 5.5)]
    assert spacing(result(tmp_path, shapes), "Metal1").violations == 1


def test_narrow_arm_of_a_wide_line_is_not_its_neighbour(tmp_path):
    shapes = nmos_and_tie(5) + [("Metal1", 0, 0, 2, 2), ("Metal1", 2, 0, 5, 0.16)]
    found = spacing(result(tmp_path, shapes), "Metal1")
    assert found.wide_lines == 1
    assert found.violations == 0


def test_no_metal_fails(tmp_path):
    shapes = [shape for shape in nmos_and_tie(5) if shape[0] != "Metal1"]
    with pytest.raises(rules.RuleError, match="no metal"):
        result(tmp_path, shapes)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_clean_layout_exits_zero(tmp_path, capsys):
    path = write(tmp_path / "clean.gds", nmos_and_tie(5) + wide_pair("Metal1", 0.5, 0.22))
    assert rules.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "lu_b_violations = 0" in printed
    assert "metal1_wide_space_violations = 0" in printed
    assert "lu_b_farthest_um = 5.0" in printed


def test_violation_exits_non_zero(tmp_path, capsys):
    path = write(tmp_path / "far.gds", nmos_and_tie(21))
    assert rules.main([str(path)]) != 0
    assert "lu_b_violations = 1" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main([str(path)]) != 0


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert rules.main([str(path)]) != 0


def test_text_file_fails(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("this is no layout\n")
    assert rules.main([str(path)]) != 0


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path / "named.gds", nmos_and_tie(5))
    assert rules.main([str(path), "nocell"]) != 0
    assert rules.main([str(path), "TOP"]) == 0


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "two.gds", nmos_and_tie(5))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("OTHER")
    layout.write(str(path))
    assert rules.main([str(path)]) != 0
    assert rules.main([str(path), "TOP"]) == 0


def test_wrong_arguments_fail():
    assert rules.main([]) != 0
