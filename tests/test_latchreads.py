"""The latch bench's read judge against synthetic waveforms with known answers."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import latchreads  # noqa: E402
from printout import BenchError  # noqa: E402

VDD = 1.2
TCLK = 10e-9
NS = 1e-9


def ramp(time, points):
    """A piecewise-linear wave through (time, value) points, flat outside them."""
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def sequence(reads, offset=0.0, step=5e-12):
    """Waveforms of a latch run, one read a cycle. Each read is a dict: input_mv, and optionally cleared, decided
    (1, 0 or None for a latch still at its plateau), rd (level after the read, None for half-way), set_pulse and
    reset_pulse (default: the decided side only), sa_delay and rd_delay (seconds after FIRE_B's 50% fall)."""
    time = np.arange(0, len(reads) * TCLK, step)
    fire, setb, rstb = [(0, VDD)], [(0, VDD)], [(0, VDD)]
    inputs, clr, outp, outn, rd = [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    level = 0.0
    for index, read in enumerate(reads):
        cycle = index * TCLK
        start, release = cycle + 2.05 * NS, cycle + 7.15 * NS
        fire += [(cycle + 2.0 * NS, VDD), (cycle + 2.1 * NS, 0), (cycle + 7.1 * NS, 0), (cycle + 7.2 * NS, VDD)]
        difference = (read["input_mv"] * 1e-3) + offset
        inputs += [(cycle + 0.5 * NS, inputs[-1][1]), (cycle + 0.6 * NS, difference)]
        high = VDD if read.get("cleared") else 0
        clr += [(cycle + 0.01 * NS, clr[-1][1]), (cycle + 0.1 * NS, high), (cycle + 9 * NS, high), (cycle + 9.1 * NS, 0)]
        decided = read.get("decided", int(read["input_mv"] > 0))
        sa = read.get("sa_delay", 0.3 * NS)
        if decided is None:
            win = lose = [(start, 0), (start + sa, 0.5), (release, 0.5), (release + 0.1 * NS, 0)]
        else:
            win = [(start, 0), (start + 0.8 * sa, 0.5), (start + sa, VDD / 2), (start + 1.5 * sa, VDD), (release, VDD),
                   (release + 0.1 * NS, 0)]
            lose = [(start, 0), (start + 0.8 * sa, 0.5), (start + 2 * sa, 0), (release, 0)]
        outp += win if decided == 1 else lose
        outn += lose if decided == 1 else win
        for wave, pulse in ((setb, read.get("set_pulse", decided == 1)), (rstb, read.get("reset_pulse", decided == 0))):
            low = 0 if pulse and not read.get("cleared") else VDD
            wave += [(start + sa, VDD), (start + sa + 0.05 * NS, low), (release, low), (release + 0.1 * NS, VDD)]
        target = read.get("rd", 0 if read.get("cleared") else decided)
        target = VDD / 2 if target is None else target * VDD
        moment = cycle + 0.3 * NS if read.get("cleared") else start + read.get("rd_delay", 0.5 * NS)
        rd += [(moment - 0.05 * NS, level), (moment + 0.05 * NS, target)]
        level = target
    data = {
        "time": time, "fire_b": ramp(time, fire), "clr": ramp(time, clr), "vos": np.full_like(time, offset),
        "outp": ramp(time, outp), "outn": ramp(time, outn), "xsr.setb": ramp(time, setb), "xsr.rstb": ramp(time, rstb),
        "rd": ramp(time, rd),
    }
    split = ramp(time, inputs)
    data["inp"], data["inn"] = 0.262 + split / 2, 0.262 - split / 2
    return data


def standard(changes=None):
    """The bench's sequence: a cleared read, +-50 mV, three pairs each at 10, 3 and 1 mV, two holds, a cleared read.
    changes maps a read's index to the entries it overrides."""
    inputs = [50, 50, -50, 50, -50] + [10, -10] * 3 + [3, -3] * 3 + [1, -1] * 3 + [-50, -3, 50, 3, 50]
    reads = [{"input_mv": value} for value in inputs]
    reads[0]["cleared"] = reads[-1]["cleared"] = True
    for index, change in (changes or {}).items():
        reads[index].update(change)
    return reads


def figures(reads, offset=0.0):
    return latchreads.judge(latchreads.latch_reads(sequence(reads, offset), VDD), VDD)


def test_clean_run_has_no_bad_reads_and_its_delays():
    found = figures(standard())
    assert found["reads"] == 26
    assert found["bad_reads"] == 0
    assert found["sa_delay_ns"] == pytest.approx(0.3, abs=0.01)
    assert found["rd_delay_ns"] == pytest.approx(0.5, abs=0.01)
    assert found["clr_ok"] == 1
    assert found["holds"] == 3


def test_double_pulse_and_wrong_rd_each_count_once_at_their_amplitude():
    # read 17 is +1 mV with both pulses; read 12 is -3 mV and RD stays high
    found = figures(standard({17: {"reset_pulse": True}, 12: {"rd": 1}}))
    assert found["bad_reads"] == 2
    assert found["bad_reads_1mv"] == 1
    assert found["bad_reads_3mv"] == 1
    assert found["bad_reads_10mv"] == 0


def test_a_single_pulse_on_the_wrong_side_is_not_a_double_pulse():
    found = figures(standard({18: {"set_pulse": True, "reset_pulse": False, "rd": 1}}))
    # RD went to 1 while the StrongARM decided 0: bad, once
    assert found["bad_reads"] == 1


def test_undecided_latch_and_half_way_rd_are_bad_not_good():
    found = figures(standard({19: {"decided": None, "rd": 1, "set_pulse": False, "reset_pulse": False},
                                 21: {"rd": None}}))
    assert found["bad_reads"] == 2
    assert found["bad_reads_1mv"] == 2


def test_worst_delay_is_picked_in_either_order():
    slow_fall = figures(standard({2: {"rd_delay": 0.62 * NS}, 3: {"rd_delay": 0.41 * NS}}))
    slow_rise = figures(standard({2: {"rd_delay": 0.41 * NS}, 3: {"rd_delay": 0.62 * NS}}))
    assert slow_fall["rd_delay_ns"] == pytest.approx(0.62, abs=0.01)
    assert slow_rise["rd_delay_ns"] == pytest.approx(0.62, abs=0.01)
    sa = figures(standard({1: {"sa_delay": 0.35 * NS}, 4: {"sa_delay": 0.25 * NS}}))
    assert sa["sa_delay_ns"] == pytest.approx(0.35, abs=0.01)


def test_inputs_are_taken_relative_to_the_recorded_offset():
    found = figures(standard(), offset=7e-3)
    assert found["bad_reads"] == 0
    assert found["reads"] == 26


def test_rd_rising_in_a_cleared_read_fails_the_clear():
    assert figures(standard({27: {"rd": 1}}))["clr_ok"] == 0


def test_too_few_reads_or_one_signed_small_reads_are_a_bench_fault():
    with pytest.raises(BenchError):
        figures(standard()[:20] + standard()[-1:])
    same_sign = {index: {"input_mv": 1} for index in (18, 20, 22)}
    with pytest.raises(BenchError):
        figures(standard(same_sign))


def test_an_input_that_is_no_amplitude_is_a_bench_fault():
    with pytest.raises(BenchError):
        figures(standard({6: {"input_mv": -6}}))
    assert latchreads.nearest_amplitude(-2.9) == 3
    assert latchreads.nearest_amplitude(1.1) == 1


def test_missing_waveform_is_an_error():
    data = sequence(standard())
    del data["xsr.rstb"]
    with pytest.raises(BenchError):
        latchreads.latch_reads(data, VDD)


def test_run_ending_inside_a_read_is_an_error():
    data = sequence(standard())
    cut = data["time"] < 276 * NS
    with pytest.raises(BenchError):
        latchreads.latch_reads({name: wave[cut] for name, wave in data.items()}, VDD)


def write_sweep(path, set_point, reset_point):
    sweep = np.arange(0, 1.4, 2e-3)
    setb = VDD / (1 + np.exp((sweep - set_point) / 0.02))
    rstb = VDD / (1 + np.exp((sweep - reset_point) / 0.02))
    rows = np.column_stack([sweep, sweep, setb, rstb, np.full_like(sweep, VDD)])
    with open(path, "w") as stream:
        stream.write(" v-sweep v(sw) v(xsrdc.setb) v(xsrdc.rstb) v(vddg)\n")
        np.savetxt(stream, rows, fmt="%.8e")


@pytest.mark.parametrize("set_point, reset_point", [(0.60, 0.65), (0.65, 0.60)])
def test_switching_point_is_the_lower_of_the_two_gates(tmp_path, set_point, reset_point):
    write_sweep(tmp_path / "dc.dat", set_point, reset_point)
    assert latchreads.switching_point(str(tmp_path / "dc.dat")) == pytest.approx(0.60, abs=1e-3)


def test_switching_point_without_a_crossing_or_file_is_an_error(tmp_path):
    write_sweep(tmp_path / "dc.dat", 0.6, 2.0)
    with pytest.raises(BenchError):
        latchreads.switching_point(str(tmp_path / "dc.dat"))
    with pytest.raises(BenchError):
        latchreads.switching_point(str(tmp_path / "absent.dat"))


def balance_run(decided=1, reset_pulse=False, rd=1):
    data = sequence([{"input_mv": 1, "decided": decided, "reset_pulse": reset_pulse, "rd": rd, "sa_delay": 1 * NS}])
    keep = data["time"] < 9.5 * NS
    return {name: wave[keep] for name, wave in data.items()}


def test_balance_read_plateau_and_its_judgement():
    plateau, bad = latchreads.balance(balance_run(), VDD)
    assert plateau == pytest.approx(0.5, abs=0.01)
    assert not bad
    assert latchreads.balance(balance_run(reset_pulse=True), VDD)[1]
    assert latchreads.balance(balance_run(decided=None, rd=0), VDD)[1]
    assert latchreads.balance(balance_run(rd=0), VDD)[1]


def write_run(path, data):
    names = ["time"] + [f"v({name})" for name in data if name != "time"]
    rows = np.column_stack([data["time"]] + [wave for name, wave in data.items() if name != "time"])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.8e")


def test_main_prints_figures_and_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    data = sequence(standard())
    coarse = {name: wave[::4] for name, wave in data.items()}
    write_run(tmp_path / "latch.dat", coarse)
    write_run(tmp_path / "latch_balance.dat", balance_run())
    write_sweep(tmp_path / "latch_dc.dat", 0.62, 0.63)
    centred = sequence(standard({13: {"reset_pulse": True}}), offset=-4e-3)
    write_run(tmp_path / "latch_centred.dat", {name: wave[::4] for name, wave in centred.items()})
    assert latchreads.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bad_reads"]) == 1
    assert float(printed["bad_reads_centred"]) == 1
    assert float(printed["balance_mv"]) == pytest.approx(-4, abs=1e-6)
    assert float(printed["sr_gap_mv"]) == pytest.approx(120, abs=1)
    (tmp_path / "latch_centred.dat").write_text("time v(rd)\n0 0.1\n1e-9 garbled\n")
    assert latchreads.main(["--dir", str(tmp_path)]) == 1
    assert "bad_reads =" not in capsys.readouterr().out
    os.remove(tmp_path / "latch_centred.dat")
    assert latchreads.main(["--dir", str(tmp_path)]) == 1
    assert "bad_reads =" not in capsys.readouterr().out


def test_glitch_counts_only_toward_the_other_level():
    data = sequence(standard())
    time = data["time"]
    bump = (time > 245 * NS) & (time < 245.2 * NS)
    overshoot = (time > 265 * NS) & (time < 265.2 * NS)
    data["rd"] = data["rd"] + 0.08 * bump + 0.2 * overshoot
    found = latchreads.judge(latchreads.latch_reads(data, VDD), VDD)
    assert found["rd_glitch_mv"] == pytest.approx(80, abs=1)
    data["rd"] = data["rd"] - 0.3 * overshoot - 0.2 * overshoot
    found = latchreads.judge(latchreads.latch_reads(data, VDD), VDD)
    assert found["rd_glitch_mv"] == pytest.approx(300, abs=1)
