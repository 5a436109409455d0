import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import tie_reach  # noqa: E402

TIE = (0, 0, 1, 1)   # a 1 um substrate tie at the origin


def write(path, shapes, cells=("top",)):
    """A GDS with boxes (layer name, x1, y1, x2, y2) in um in its first cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    first = [layout.create_cell(name) for name in cells][0]
    for name, *corners in shapes:
        first.shapes(layout.layer(*tie_reach.LAYERS[name])).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def tie(x1=0, y1=0, x2=1, y2=1):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def run(path, capsys, *extra):
    code = tie_reach.main([path, *extra])
    return code, capsys.readouterr().out


# KNOWN ANSWERS
def test_active_within_reach_is_clean(tmp_path, capsys):
    gds = write(tmp_path / "near.gds", tie() + [("Activ", 15, 0, 17, 1)])
    code, out = run(gds, capsys)
    assert code == 0
    assert "clean" in out


def test_active_beyond_reach_is_listed(tmp_path, capsys):
    gds = write(tmp_path / "far.gds", tie() + [("Activ", 25, 0, 27, 1)])
    code, out = run(gds, capsys)
    assert code == 1
    assert "1 parts" in out
    assert "at (26.000, 0.500), 2.000 by 1.000 um" in out


def test_only_the_far_part_of_a_long_active_is_listed(tmp_path, capsys):
    # 5 to 35 um from the tie's edge: the kit's deck passes it whole, the rule flags 21 to 36 um
    gds = write(tmp_path / "long.gds", tie() + [("Activ", 6, 0, 36, 1)])
    layout, cell = tie_reach.read(gds)
    (part,) = tie_reach.far_parts(layout, cell)
    assert part.left == pytest.approx(21.0, abs=0.03)
    assert part.right == pytest.approx(36.0)


def test_reach_is_a_distance_not_a_square(tmp_path):
    # from the tie's corner, 14 um each way is 19.8 um and 14.5 um each way is 20.5 um,
    # both inside a 20 um square
    layout, cell = tie_reach.read(write(tmp_path / "inside.gds", tie() + [("Activ", 14.5, 14.5, 15, 15)]))
    assert tie_reach.far_parts(layout, cell) == []
    layout, cell = tie_reach.read(write(tmp_path / "outside.gds", tie() + [("Activ", 15.5, 15.5, 16, 16)]))
    (part,) = tie_reach.far_parts(layout, cell)
    assert (part.left, part.bottom, part.right, part.top) == (15.5, 15.5, 16, 16)


def test_parts_are_listed_in_both_orders(tmp_path):
    # a far part at each side of the tie, drawn in either order, gives the same list
    left, right = ("Activ", -40, 0, -38, 1), ("Activ", 30, 0, 33, 1)
    for order in ((left, right), (right, left)):
        layout, cell = tie_reach.read(write(tmp_path / "two.gds", tie() + list(order)))
        parts = tie_reach.far_parts(layout, cell)
        assert [round(part.center().x, 3) for part in parts] == [-39.0, 31.5]


def test_well_and_its_ties_do_not_count(tmp_path):
    # N+Activ in NWell is no part of the rule, and pSD Activ in NWell is no substrate tie
    shapes = [("NWell", -1, -1, 60, 3), ("Activ", 40, 0, 42, 1),
              ("Activ", 10, 0, 11, 1), ("pSD", 9.8, -0.2, 11.2, 1.2),
              ("Activ", 0, 10, 1, 11)]
    layout, cell = tie_reach.read(write(tmp_path / "well.gds", shapes))
    parts = tie_reach.far_parts(layout, cell)
    assert [(part.center().x, part.center().y) for part in parts] == [(0.5, 10.5)]


def test_active_with_psd_is_not_n_plus(tmp_path, capsys):
    gds = write(tmp_path / "pplus.gds", tie() + [("Activ", 25, 0, 27, 1), ("pSD", 24, -1, 28, 2),
                                                 ("Activ", 5, 0, 6, 1)])
    code, out = run(gds, capsys)
    assert code == 0


# INPUTS THAT MUST FAIL
def test_missing_file_fails(tmp_path, capsys):
    code, out = run(str(tmp_path / "none.gds"), capsys)
    assert code == 2
    assert "no such layout" in out


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream file at all")
    code, out = run(str(garbled), capsys)
    assert code == 2
    assert "can't read" in out


def test_layout_without_n_plus_fails(tmp_path, capsys):
    code, out = run(write(tmp_path / "ties.gds", tie()), capsys)
    assert code == 2
    assert "no N+Activ" in out


def test_unknown_cell_and_two_tops_fail(tmp_path, capsys):
    gds = write(tmp_path / "cells.gds", tie() + [("Activ", 5, 0, 6, 1)], cells=("top", "other"))
    code, out = run(gds, capsys, "--cell", "nokit_cell")
    assert code == 2
    assert "no cell nokit_cell" in out
    code, out = run(gds, capsys)
    assert code == 2
    assert "2 top cells" in out
    code, out = run(gds, capsys, "--cell", "top")
    assert code == 0
