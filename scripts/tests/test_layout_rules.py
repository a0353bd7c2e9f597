import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db  # noqa: E402

import layout_rules as rules  # noqa: E402

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def draw(folder, shapes, name="block.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def nplus(box):
    return [(ACTIV, box)]


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def loaded(path):
    return rules.load(path)


# LU.b

def test_lu_b_known_distance(tmp_path, capsys):
    path = draw(tmp_path, nplus((0, 0, 1, 1)) + tie((16, 0, 17, 1)))
    assert rules.farthest_from_ties(*loaded(path)) == pytest.approx(16.0, abs=0.003)
    assert rules.main([str(path)]) == 0
    assert "LU.b margin_um = 4.00" in capsys.readouterr().out


def test_lu_b_distance_is_euclidean(tmp_path):
    path = draw(tmp_path, nplus((0, 0, 1, 1)) + tie((13, 13, 14, 14)))
    assert rules.farthest_from_ties(*loaded(path)) == pytest.approx(13 * math.sqrt(2), abs=0.003)


def test_lu_b_far_tie_fails(tmp_path):
    path = draw(tmp_path, nplus((0, 0, 1, 1)) + tie((22, 0, 23, 1)))
    assert rules.farthest_from_ties(*loaded(path)) == pytest.approx(22.0, abs=0.003)
    assert rules.main([str(path)]) == 1


def test_lu_b_every_part_of_the_area_counts(tmp_path):
    # the left end touches the tie, the right end lies 31 um from it
    path = draw(tmp_path, nplus((0, 0, 30, 1)) + tie((-1, 0, 0, 1)))
    assert rules.farthest_from_ties(*loaded(path)) == pytest.approx(30.0, abs=0.003)
    assert rules.main([str(path)]) == 1


def test_lu_b_worst_area_in_either_order(tmp_path):
    near, far = nplus((5, 0, 6, 1)), nplus((-12, 0, -11, 1))
    for order, name in (((near, far), "a.gds"), ((far, near), "b.gds")):
        path = draw(tmp_path, order[0] + order[1] + tie((0, 0, 1, 1)), name)
        assert rules.farthest_from_ties(*loaded(path)) == pytest.approx(12.0, abs=0.003)


def test_lu_b_n_well_areas_are_exempt(tmp_path):
    path = draw(tmp_path, nplus((0, 0, 1, 1)) + [(NWELL, (-1, -1, 2, 2))] + tie((40, 0, 41, 1)))
    assert rules.farthest_from_ties(*loaded(path)) is None
    assert rules.main([str(path)]) == 0


def test_lu_b_tie_in_n_well_does_not_count(tmp_path):
    path = draw(tmp_path, nplus((0, 0, 1, 1)) + tie((3, 0, 4, 1)) + [(NWELL, (2.5, -0.5, 4.5, 1.5))])
    assert rules.farthest_from_ties(*loaded(path)) == math.inf
    assert rules.main([str(path)]) == 1


# wide-line spacing

def margins(path):
    return {(rule.name, rule.layer): margin for margin, rule, _, _ in rules.spacing_margins(*loaded(path))}


def test_metal1_wide_line_known_margin(tmp_path):
    path = draw(tmp_path, [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.75, 0, 0.95, 5))])
    assert margins(path)[("M1.e", "Metal1")] == pytest.approx(0.03, abs=1e-6)
    assert rules.main([str(path)]) == 0


def test_metal1_wide_line_too_close_fails(tmp_path):
    path = draw(tmp_path, [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 0, 0.91, 5))])
    assert margins(path)[("M1.e", "Metal1")] == pytest.approx(-0.01, abs=1e-6)
    assert rules.main([str(path)]) == 1


def test_short_run_and_narrow_lines_are_exempt(tmp_path):
    short = draw(tmp_path, [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 2, 0.91, 2.9))], "short.gds")
    narrow = draw(tmp_path, [(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.5, 0, 0.7, 5))], "narrow.gds")
    assert margins(short) == {}
    assert margins(narrow) == {}
    assert rules.main([str(short), str(narrow)]) == 0


def test_metal2_rule_is_not_metal1s(tmp_path):
    # 0.23 um passes on Metal1 and fails on Metal2
    path = draw(tmp_path, [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.73, 0, 0.93, 5)),
                           (METAL2, (0, 0, 0.5, 5)), (METAL2, (0.73, 0, 0.93, 5))])
    found = margins(path)
    assert found[("M1.e", "Metal1")] == pytest.approx(0.01, abs=1e-6)
    assert found[("Mn.e", "Metal2")] == pytest.approx(-0.01, abs=1e-6)
    assert rules.main([str(path)]) == 1


def test_very_wide_line_needs_0_6_um(tmp_path):
    path = draw(tmp_path, [(METAL1, (0, 0, 12, 12)), (METAL1, (12.5, 0, 12.7, 12))])
    found = margins(path)
    assert found[("M1.e", "Metal1")] == pytest.approx(0.28, abs=1e-6)
    assert found[("M1.f", "Metal1")] == pytest.approx(-0.1, abs=1e-6)
    assert rules.main([str(path)]) == 1


def test_topmetal2_wide_line(tmp_path):
    bad = draw(tmp_path, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10.9, 0, 13.9, 60))], "bad.gds")
    good = draw(tmp_path, [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (11.5, 0, 14.5, 60))], "good.gds")
    assert margins(bad)[("TM2.bR", "TopMetal2")] == pytest.approx(-0.1, abs=1e-6)
    assert margins(good)[("TM2.bR", "TopMetal2")] == pytest.approx(0.5, abs=1e-6)
    assert rules.main([str(bad)]) == 1
    assert rules.main([str(good)]) == 0


def test_worst_spacing_in_either_order(tmp_path, capsys):
    wide_close = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.73, 0, 0.93, 5))]
    wide_far = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.79, 0, 0.99, 5))]
    draw(tmp_path, wide_close + wide_far, "a.gds")
    wide_close = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.75, 0, 0.95, 5))]
    wide_far = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.77, 0, 0.97, 5))]
    draw(tmp_path, wide_far + wide_close, "b.gds")
    assert rules.main([str(tmp_path / "a.gds")]) == 0
    assert "wide-line spacing margin_um = 0.010 (M1.e, Metal1)" in capsys.readouterr().out
    assert rules.main([str(tmp_path / "b.gds")]) == 0
    assert "wide-line spacing margin_um = 0.010 (Mn.e, Metal2)" in capsys.readouterr().out


# files

def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main([str(path)]) == 2


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert rules.main([str(path)]) == 2


def test_one_bad_file_among_good_ones_fails(tmp_path):
    good = draw(tmp_path, nplus((0, 0, 1, 1)) + tie((3, 0, 4, 1)))
    assert rules.main([str(good), str(tmp_path / "none.gds")]) == 2
