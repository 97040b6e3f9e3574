"""Crossing-corner page on small synthetic runs with known answers."""

import calendar
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "doc", "crossings.py")
CORNERS = ("slow", "fast")
LIMITS = {"delay": ("at most 2.5", "ns"), "margin": ("at least 50", "mV"), "balance": ("at least -5, at most 5", "fF")}
GOOD = {"delay": (2.1, 1.4), "margin": (80, 120), "balance": (-1.5, 2)}
LOG = ("signoff 1.6c: crossings (models, ihp-sg13g2); logs in build/signoff/crossings\n"
       "PASS  spec         3 of 3 items passed, 12 s\n"
       "SIGNOFF PARTIAL crossings (not signed off): 1 passed; not run: lock\n")
NGSPICE = "\nNote: No compatibility mode selected!\n\nCircuit: * run\n\nNo. of Data Rows : 19350\n"
# 2026-12-20 12:00 UTC
STAMP = calendar.timegm((2026, 12, 20, 12, 0, 0))


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


def bench_run(spec, bench, corner, run_log, post_log=None):
    folder = os.path.join(spec, bench, corner)
    write(os.path.join(folder, "run.sp"), f"* run at {corner}, 1.08 V, -40 C\n.end\n")
    if run_log is not None:
        write(os.path.join(folder, "run.log"), run_log)
    if post_log is not None:
        write(os.path.join(folder, "post.log.cmd"), "cd project && python3 benches/post.py\n")
        write(os.path.join(folder, "post.log"), post_log)


def make_run(root, values=GOOD, status=None, log=LOG, runs=None):
    """A spec folder with values.csv, table.md and run folders, and signoff's log; returns their paths."""
    spec = os.path.join(root, "spec")
    lines = ["row,where,value,unit,netlist"]
    for row, numbers in values.items():
        lines += [f"{row},{corner},{value},{LIMITS[row][1]},schematic" for corner, value in zip(CORNERS, numbers)]
    write(os.path.join(spec, "values.csv"), "\n".join(lines) + "\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row, numbers in values.items():
        words = (status or {}).get(row, "met on the schematic")
        table.append(f"| {row} | {LIMITS[row][0]} | {numbers[0]} | {LIMITS[row][1]} | slow | {min(numbers)} | "
                     f"{max(numbers)} | {words} |")
    write(os.path.join(spec, "table.md"), "\n".join(table) + "\n")
    if runs is None:
        bench_run(spec, "readall", "slow", NGSPICE + "vtop = 1.3\nvtop = 1.1\n", "readout: readall\ndelay_ns = 2.1\n")
        bench_run(spec, "readall", "fast", NGSPICE + "vtop = 1.1\nvtop = 1.3\n", "readout: readall\ndelay_ns = 1.4\n")
    else:
        for (bench, corner), (run_log, post_log) in runs.items():
            bench_run(spec, bench, corner, run_log, post_log)
    os.utime(os.path.join(spec, "values.csv"), (STAMP, STAMP))
    log_path = os.path.join(root, "crossings.log")
    write(log_path, log)
    return os.path.join(spec, "values.csv"), log_path


def page(values, log):
    done = subprocess.run([sys.executable, SCRIPT, values, log], capture_output=True, text=True)
    print(done.stderr)
    return done.returncode, done.stdout


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def test_known_answer(tmp_path):
    code, text = page(*make_run(str(tmp_path)))
    assert code == 0
    assert "on 2026-12-20 on the schematic netlists with estimated wire loads" in text
    assert "`SIGNOFF PARTIAL crossings" in text
    assert "| slow | slow, 1.08 V, -40 C |" in text
    rows = section(text, "Rows")
    assert "| row | limit | unit | slow | fast | status |" in rows
    assert "| delay | at most 2.5 | ns | 2.1 | 1.4 | met |" in rows
    assert "| margin | at least 50 | mV | 80 | 120 | met |" in rows
    assert "| balance | at least -5, at most 5 | fF | -1.5 | 2 | met |" in rows
    figures = section(text, "Bench figures")
    assert "| delay_ns | 2.1 | 1.4 |" in figures
    # a figure printed twice shows its range, whichever value came first
    assert "| vtop | 1.1 to 1.3 (2x) | 1.1 to 1.3 (2x) |" in figures
    assert "No run failed or printed an error, and every row was met at every corner." in section(text, "Failures")


@pytest.mark.parametrize("values, missed", [
    ({"delay": (2.1, 1.4), "margin": (80, 45), "balance": (-1.5, 2)}, ("margin", "fast", "45 mV, limit at least 50")),
    ({"delay": (2.1, 1.4), "margin": (45, 80), "balance": (-1.5, 2)}, ("margin", "slow", "45 mV, limit at least 50")),
    ({"delay": (2.6, 1.4), "margin": (80, 120), "balance": (-1.5, 2)}, ("delay", "slow", "2.6 ns, limit at most 2.5")),
    ({"delay": (1.4, 2.6), "margin": (80, 120), "balance": (-1.5, 2)}, ("delay", "fast", "2.6 ns, limit at most 2.5")),
    ({"delay": (2.1, 1.4), "margin": (80, 120), "balance": (-1.5, 6)}, ("balance", "fast", "6 fF, limit at least -5, at most 5")),
    ({"delay": (2.1, 1.4), "margin": (80, 120), "balance": (-6, 2)}, ("balance", "slow", "-6 fF, limit at least -5, at most 5")),
])
def test_missed_row(tmp_path, values, missed):
    row, corner, words = missed
    code, text = page(*make_run(str(tmp_path), values, status={row: f"missed at {corner}"}))
    assert code == 0
    line = next(line for line in section(text, "Rows").splitlines() if line.startswith(f"| {row} |"))
    assert line.endswith("| missed |")
    assert line.count("missed") == 2
    assert f"- Row {row} is missed at {corner}: {words}." in section(text, "Failures")


def test_failed_runs(tmp_path):
    runs = {
        ("readall", "slow"): (NGSPICE, "readout: readall\nError: readall: no waveform file readall_27030.dat\n"),
        ("readall", "fast"): (None, None),
        ("timing", "slow"): (NGSPICE + "Error: measure fire_s (TRIG) : out of interval\nfire_ns = 1.1\n", None),
        ("timing", "fast"): (NGSPICE + "fire_ns = 1.0.5\n", None),
    }
    log = LOG.replace("SIGNOFF", "        note: not run, as no row uses them: latch\nSIGNOFF")
    code, text = page(*make_run(str(tmp_path), runs=runs, log=log))
    assert code == 0
    failures = section(text, "Failures")
    assert "- readall at slow: post.log: Error: readall: no waveform file readall_27030.dat" in failures
    assert "- readall at slow: printed no figure" in failures
    assert "- readall at fast: no run.log, so the simulation never ran" in failures
    assert "- timing at slow: run.log: Error: measure fire_s (TRIG) : out of interval" in failures
    assert "- timing at fast: run.log: unreadable figure: fire_ns = 1.0.5" in failures
    assert "- signoff did not run the latch bench" in failures
    assert "| fire_ns | 1.1 | none |" in section(text, "Bench figures")


def test_missing_values(tmp_path):
    values, log = make_run(str(tmp_path))
    os.remove(values)
    assert page(values, log) == (1, "")


@pytest.mark.parametrize("name, garble", [
    ("values.csv", lambda text: text.replace("delay,slow,2.1,", "delay,slow,2.1x,")),
    ("values.csv", lambda text: text.replace("delay,slow,2.1,ns,schematic", "delay,slow,2.1")),
    ("values.csv", lambda text: text.replace("row,where", "row;where")),
    ("table.md", lambda text: text.replace("at most 2.5", "below 2.5")),
    ("table.md", lambda text: text.replace("| margin | at least 50 | 80 |", "| margin | at least 50 |")),
    # the table says met where a value misses
    ("table.md", lambda text: text.replace("at least 50", "at least 90")),
    ("crossings.log", lambda text: text.replace("SIGNOFF PARTIAL", "signoff stopped")),
])
def test_garbled_input(tmp_path, name, garble):
    values, log = make_run(str(tmp_path))
    path = log if name == "crossings.log" else os.path.join(os.path.dirname(values), name)
    with open(path) as stream:
        text = stream.read()
    write(path, garble(text))
    assert page(values, log) == (1, "")
