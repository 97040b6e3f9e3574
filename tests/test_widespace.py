"""Space beside wide metal lines: markers on small drawn cases with known answers."""

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import widespace  # noqa: E402

M1, M2, M3, M5 = (8, 0), (10, 0), (30, 0), (67, 0)


def gds(tmp_path, shapes, name="case"):
    """Write a one-cell GDS of boxes given in um as (layer, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


def found(tmp_path, shapes):
    return [(rule, round(space, 3), (round(x, 3), round(y, 3)))
            for _, rule, space, (x, y) in widespace.markers(gds(tmp_path, shapes))]


def test_bar_beside_rail(tmp_path):
    # a 0.5 um rail and a 0.41 um bar 0.21 um above it over 2.41 um
    assert found(tmp_path, [(M2, 0, 0, 14.6, 0.5), (M2, 11.84, 0.71, 14.25, 1.12)]) == [
        ("M2.e", 0.21, (13.045, 0.605))]
    assert found(tmp_path, [(M2, 0, 0, 14.6, 0.5), (M2, 11.84, 0.74, 14.25, 1.12)]) == []


def test_either_side_and_either_order(tmp_path):
    # the narrow line below the wide one, and beside it on the left and on the right
    assert found(tmp_path, [(M2, 0, 0.62, 5, 1.12), (M2, 1, 0, 3, 0.41)]) == [("M2.e", 0.21, (2.0, 0.515))]
    assert found(tmp_path, [(M2, 0.71, 1, 0.91, 3), (M2, 0, 0, 0.5, 5)]) == [("M2.e", 0.21, (0.605, 2.0))]
    assert found(tmp_path, [(M2, 0, 0, 0.2, 3), (M2, 0.43, 0, 1.43, 3)]) == [("M2.e", 0.23, (0.315, 1.5))]


def test_width_must_exceed_the_rule(tmp_path):
    # 0.39 um is not wider than 0.39 um, 0.40 is; two 0.2 um lines are both narrow
    assert found(tmp_path, [(M2, 0, 0, 5, 0.39), (M2, 0, 0.6, 5, 0.8)]) == []
    assert found(tmp_path, [(M2, 0, 0, 5, 0.40), (M2, 0, 0.61, 5, 0.81)]) == [("M2.e", 0.21, (2.5, 0.505))]
    assert found(tmp_path, [(M2, 0, 0, 5, 0.2), (M2, 0, 0.41, 5, 0.61)]) == []


def test_run_must_exceed_one_micron(tmp_path):
    assert found(tmp_path, [(M2, 0, 0, 5, 0.5), (M2, 1, 0.71, 2, 0.91)]) == []
    assert found(tmp_path, [(M2, 0, 0, 5, 0.5), (M2, 1, 0.71, 2.01, 0.91)]) == [("M2.e", 0.21, (1.505, 0.605))]
    assert found(tmp_path, [(M2, 0, 0, 5, 0.5), (M2, 1, 0.71, 3, 0.91)]) == [("M2.e", 0.21, (2.0, 0.605))]


def test_space_bound_and_each_metals_own_rule(tmp_path):
    # Metal2 wants 0.24 um, Metal1 0.22 um beside lines wider than 0.3 um
    assert found(tmp_path, [(M2, 0, 0, 5, 0.5), (M2, 0, 0.73, 5, 0.93)]) == [("M2.e", 0.23, (2.5, 0.615))]
    assert found(tmp_path, [(M1, 0, 0, 5, 0.5), (M1, 0, 0.73, 5, 0.93)]) == []
    assert found(tmp_path, [(M1, 0, 0, 5, 0.31), (M1, 0, 0.52, 5, 0.68)]) == [("M1.e", 0.21, (2.5, 0.415))]
    assert found(tmp_path, [(M1, 0, 0, 5, 0.30), (M1, 0, 0.51, 5, 0.67)]) == []
    assert found(tmp_path, [(M3, 0, 0, 5, 0.5), (M3, 0, 0.71, 5, 0.91)]) == [("M3.e", 0.21, (2.5, 0.605))]
    assert found(tmp_path, [(M5, 0, 0, 5, 0.5), (M5, 0, 0.71, 5, 0.91)]) == [("M5.e", 0.21, (2.5, 0.605))]


def test_very_wide_lines(tmp_path):
    # lines over 10 um wide, 12 um side by side, want 0.6 um
    assert found(tmp_path, [(M2, 0, 0, 12, 10.5), (M2, 0, 11.0, 12, 21.5)]) == [("M2.f", 0.5, (6.0, 10.75))]
    assert found(tmp_path, [(M2, 0, 0, 12, 10.5), (M2, 0, 11.1, 12, 21.6)]) == []


def test_one_line_and_a_stub_on_a_plate(tmp_path):
    # a wide line's own sides, and a narrow stub leaving a plate beside another narrow line
    assert found(tmp_path, [(M2, 0, 0, 5, 0.5)]) == []
    assert found(tmp_path, [(M2, 0, 0, 2, 2), (M2, 0.9, 2, 1.1, 5), (M2, 1.31, 2.2, 1.51, 5)]) == []


def test_cli_exit_codes(tmp_path, capsys):
    bad = gds(tmp_path, [(M2, 0, 0, 5, 0.5), (M2, 0, 0.71, 5, 0.91)], "bad")
    good = gds(tmp_path, [(M2, 0, 0, 5, 0.5), (M2, 0, 0.75, 5, 0.95)], "good")
    assert widespace.main([good]) == 0
    assert widespace.main([good, bad]) == 1
    assert "bad: M2.e: space 0.210 um at (2.500, 0.605)" in capsys.readouterr().out


def test_missing_garbled_or_headless_input_fails(tmp_path):
    with pytest.raises(RuntimeError):
        widespace.markers(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02this is not a stream file")
    with pytest.raises(RuntimeError):
        widespace.markers(str(garbled))
    two = db.Layout()
    two.create_cell("a")
    two.create_cell("b")
    two.write(str(tmp_path / "two.gds"))
    with pytest.raises(ValueError, match="2 top cells"):
        widespace.markers(str(tmp_path / "two.gds"))
    assert widespace.main([str(tmp_path / "none.gds")]) == 2
