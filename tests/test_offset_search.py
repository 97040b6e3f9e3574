"""The offset bench's bisection against a stand-in StrongARM of known offset."""

import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_search(tmp_path, offset):
    deck = open(os.path.join(ROOT, "benches", "offset.sp")).read().split("\n")
    stubs = os.path.abspath(os.path.join(ROOT, "tests", "cases", "offset_stubs.spice"))
    text = "\n".join([deck[0], ".param vdd=1.2", f".include {stubs}", *deck[1:]])
    text = text.replace("kusl_sa\n", f"kusl_sa offset={offset}\n", 1)
    path = tmp_path / "offset.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


@pytest.mark.parametrize("offset", [3.7e-3, -11.2e-3])
def test_bisection_finds_a_known_offset_with_its_sign(tmp_path, offset):
    log = run_search(tmp_path, offset)
    found = re.findall(r"(?m)^offset_mv = (\S+)", log)
    assert len(found) == 1, log[-2000:]
    assert float(found[0]) == pytest.approx(offset * 1e3, abs=0.1)


def test_an_offset_outside_the_bracket_prints_an_error_and_no_figure(tmp_path):
    log = run_search(tmp_path, 60e-3)
    assert "error: offset outside the search range" in log
    assert not re.search(r"(?m)^offset_mv = ", log)
