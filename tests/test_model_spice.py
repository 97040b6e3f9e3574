"""ngspice layer of the model: headers, output parsing, bisection replay, failed runs."""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import spice  # noqa: E402

NGSPICE = shutil.which("ngspice") is not None


def read_line(resistance, split=0.01, decision=1.1, fire=2.42e-9, dec=0.30):
    outp, outn = (1.14, 1.14 - decision) if decision > 0 else (1.14 + decision, 1.14)
    return f"read {resistance} 1.00884e-09 {fire} {dec} {dec - split} {outp} {outn}"


def output(*lines):
    return "\n".join(lines + ("reads done",)) + "\n"


def test_parse_reads_known_line():
    print("one read line into its fields, split and decision")
    (read,) = spice.parse_reads(output(read_line(5714.29, split=-0.0094, decision=-1.13)), 1)
    assert read["resistance"] == pytest.approx(5714.29)
    assert read["split"] == pytest.approx(-0.0094)
    assert read["decision"] == pytest.approx(-1.13)
    assert read["fire"] - read["clock"] == pytest.approx(1.41116e-9)


@pytest.mark.parametrize("line", [
    "read 5714.29 1.00884e-09 2.42e-09 0.30 0.31 1.14",
    "read 5714.29 1.00884e-09 2.42e-09 0.30 zero 1.14 0.0",
    "read 5714.29 1.00884e-09 2.42e-09 nan 0.31 1.14 0.0",
    "read 5714.29 1.00884e-09 2.42e-09 -100 0.31 1.14 0.0",
    "read 5714.29 1.00884e-09 -1 0.30 0.31 1.14 0.0",
    "read 5714.29 -1 -1 0.30 0.31 1.14 0.0",
])
def test_parse_reads_refuses_garbled_or_failed_measures(line):
    print(f"garbled or sentinel: {line}")
    with pytest.raises(spice.SimulationError):
        spice.parse_reads(output(line))


def test_parse_reads_counts_reads():
    print("two reads where three were run, and none at all")
    with pytest.raises(spice.SimulationError):
        spice.parse_reads(output(read_line(4000), read_line(5000)), 3)
    with pytest.raises(spice.SimulationError):
        spice.parse_reads(output())


def test_check_output_catches_errors_and_truncation():
    print("an error line, a fall-back to a transient operating point, and a run cut short")
    with pytest.raises(spice.SimulationError):
        spice.check_output("Error: unknown subckt kusl_core\nreads done\n", "test")
    with pytest.raises(spice.SimulationError):
        spice.check_output("Note: Transient op started\nreads done\n", "test")
    with pytest.raises(spice.SimulationError):
        spice.check_output(read_line(4000) + "\n", "test")
    spice.check_output("Note: Dynamic gmin stepping completed\nreads done\n", "test")


def replay(flip, low, high, steps):
    """Reads of a bisection whose decision turns to 1 above flip."""
    lines = []
    for _ in range(steps):
        middle = (low + high) / 2
        decision = 1.1 if middle > flip else -1.1
        lines.append(read_line(f"{middle:.6g}", decision=decision))
        if decision > 0:
            high = middle
        else:
            low = middle
    return spice.parse_reads(output(*lines), steps)


@pytest.mark.parametrize("flip", [4321.0, 6127.0, 9876.0])
def test_flip_point_of_a_bisection(flip):
    print(f"bisection of 4-10 kOhm towards {flip} Ohm")
    found, undecided = spice.flip_point(replay(flip, 4000.0, 10000.0, 9), 4000.0, 10000.0)
    assert abs(found - flip) <= 6000 / 2 ** 9
    assert undecided == 0


def test_flip_point_outside_the_range_fails():
    print("a flip above and one below the range searched")
    with pytest.raises(spice.SimulationError):
        spice.flip_point(replay(12000.0, 4000.0, 10000.0, 9), 4000.0, 10000.0)
    with pytest.raises(spice.SimulationError):
        spice.flip_point(replay(3000.0, 4000.0, 10000.0, 9), 4000.0, 10000.0)


def test_flip_point_refuses_reads_off_the_search():
    print("a read that is not where the halving stood")
    reads = replay(6127.0, 4000.0, 10000.0, 9)
    reads[3]["resistance"] += 50
    with pytest.raises(spice.SimulationError):
        spice.flip_point(reads, 4000.0, 10000.0)


def test_mismatch_header(tmp_path):
    print("sections with a mismatch twin switch to it, the seed is set")
    library = tmp_path / "corners.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n.LIB dio_tt\n.ENDL dio_tt\n")
    header = f"* tt\n.lib {library} mos_tt\n.lib {library} dio_tt\n.option seed=1 method=gear\n.temp 27\n"
    switched = spice.mismatch_header(header, 17)
    assert f".lib {library} mos_tt_mismatch" in switched
    assert f".lib {library} dio_tt\n" in switched
    assert ".option seed=17 method=gear" in switched
    assert "seed=17" in spice.mismatch_header(header.replace(".option seed=1 method=gear\n", ""), 17)
    with pytest.raises(spice.SimulationError):
        spice.mismatch_header(f".lib {library} dio_tt\n", 3)


def test_waveform_file(tmp_path):
    print("a wrdata file read by name; a missing file, a garbled number and a missing column fail")
    path = tmp_path / "wave"
    path.write_text(" time v(fire) \n 0 0 \n 1e-9 1.2 \n")
    assert spice.waveform(str(path), ("time", "v(fire)"))["v(fire)"] == (0.0, 1.2)
    with pytest.raises(spice.SimulationError):
        spice.waveform(str(tmp_path / "none"), ("time",))
    with pytest.raises(spice.SimulationError):
        spice.waveform(str(path), ("time", "v(dec)"))
    path.write_text(" time v(fire) \n 0 0 \n 1e-9 x \n")
    with pytest.raises(spice.SimulationError):
        spice.waveform(str(path), ("time", "v(fire)"))


def test_parse_values():
    print("named values, and a garbled one")
    assert spice.parse_values("vth dec 0.384\nvth ref 0.385\n", "vth", 1) == [(["dec"], [0.384]), (["ref"], [0.385])]
    with pytest.raises(spice.SimulationError):
        spice.parse_values("vth dec high\n", "vth", 1)
    with pytest.raises(spice.SimulationError):
        spice.parse_values("balance 0.56\n", "balance", 2)


@pytest.mark.skipif(not NGSPICE, reason="ngspice is not installed")
def test_run_of_a_good_and_a_broken_deck(tmp_path):
    print("ngspice on a divider, then on a deck with an unknown model")
    good = ("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\n"
            'echo "read 1 1e-9 2e-9 $&vb 0 1 0"\necho "reads done"\n.endc\n.end\n')
    (read,) = spice.parse_reads(spice.run(good, str(tmp_path), "good"), 1)
    assert read["dec"] == pytest.approx(0.5)
    broken = "broken\nv1 a 0 1\nm1 a a 0 0 nosuchmodel\n.control\nop\necho \"reads done\"\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(broken, str(tmp_path), "broken")


def test_run_all_reports_a_failure(capsys):
    print("a failing job fails the batch after the others")
    def good(value):
        return value

    def bad(value):
        raise spice.SimulationError(f"job {value} failed")

    assert spice.run_all([(good, (1,)), (good, (2,))], 2) == [1, 2]
    with pytest.raises(spice.SimulationError):
        spice.run_all([(good, (1,)), (bad, (2,)), (good, (3,))], 2, ["one", "two", "three"])
    assert "model: two failed" in capsys.readouterr().out


def test_runs_end_after_the_measured_read():
    # The lead-in's edge at LEAD, the measured read's one period later, then AFTER for FIRE and the decision
    assert spice.stop(10e-9) == pytest.approx(1e-9 + 10e-9 + 3.6e-9)
    assert spice.stop(5e-9) == pytest.approx(9.6e-9)
    with pytest.raises(ValueError):
        spice.stop(0.0)


def test_reads_are_measured_on_the_second_clock_edge():
    control = spice.bisect_control(4000.0, 9000.0, 3, 10e-9)
    assert "rise=2" in control and "rise=1" not in control
    assert f"tran {spice.STEP:.6g} {spice.stop(10e-9):.6g}" in control
    reads = spice.reads_control([5000.0], 10e-9)
    assert "rise=2" in reads and f"{spice.stop(10e-9):.6g}" in reads
