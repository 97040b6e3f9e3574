"""Wire capacitance per net from a small extracted netlist with known sums."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import wirecap  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "wirecap_small.spice")


def caps():
    with open(CASE) as stream:
        return wirecap.wire_caps(stream)


def test_sums_both_ends_of_each_capacitor():
    found = caps()
    assert found["a"][0] == pytest.approx(3.5)
    assert found["b"][0] == pytest.approx(6.0)
    assert found["a"][1] == pytest.approx(2.0)
    assert found["b"][1] == pytest.approx(4.5)
    assert found["a"][2] == pytest.approx({"b": 1.5})


def test_report_names_the_largest_neighbour_and_budget():
    rows = wirecap.report(caps(), ["B", "A"], {"a": 3})
    assert [row[0] for row in rows] == ["B", "A"]
    assert rows[0][3:5] == ("a", pytest.approx(1.5))
    assert rows[1][5] == 3 and rows[0][5] is None


def test_units():
    assert wirecap.farads("2f") == pytest.approx(2e-15)
    assert wirecap.farads("0.3p") == pytest.approx(3e-13)
    assert wirecap.farads("1.2e-15") == pytest.approx(1.2e-15)
    for text in ("2meg", "abc", "1.0x", ""):
        with pytest.raises(ValueError):
            wirecap.farads(text)


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="line 2"):
        wirecap.wire_caps(["* title", "C7 A VSS", "C8 A VSS 1f"])
    with pytest.raises(ValueError):
        wirecap.wire_caps(["C9 A VSS c=1f"])


def test_missing_net_fails():
    with pytest.raises(KeyError):
        wirecap.report(caps(), ["FIRE_B"])


def test_command_fails_on_missing_file_or_net(tmp_path):
    with pytest.raises(SystemExit, match="wirecap"):
        wirecap.main([str(tmp_path / "kusl_core.spice")])
    with pytest.raises(SystemExit, match="FIRE_B"):
        wirecap.main([CASE, "A", "FIRE_B"])
