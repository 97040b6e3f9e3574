"""Model bench figures on synthetic runs whose law, offsets, screens and drift are known."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, failure, law, spice  # noqa: E402
from model.__main__ import main  # noqa: E402

TRUTH = (75e-6, 11.4e3, -9.5e-3)
REFERENCE = bench.R_REFERENCE
THRESHOLD = 0.008
SERIES, PARALLEL = 2680.0, 21500.0
OFFSETS = np.linspace(-0.010, 0.024, 30)
DRIFT_SHIFT = 0.017


def read(cell, split=None):
    split = float(law.split(TRUTH, cell, REFERENCE)) if split is None else split
    return {"resistance": cell, "clock": 1e-9, "fire": 2.4e-9, "dec": 0.30 + split / 2, "ref": 0.30 - split / 2,
            "split": split, "decision": 1.1 if split > THRESHOLD else -1.1}


def flip(target, reference=REFERENCE):
    return {"flip": law.cell_for_split(TRUTH, target, reference), "undecided": 0}


def wave_file(path):
    time = np.linspace(0, 5e-9, 2501)
    fire_b = np.where(time < 2.4e-9, 1.2, 0.0)
    middle = np.clip((time - 2.4e-9) / 0.5e-9, 0, 1) * 0.56
    with open(path, "w") as stream:
        stream.write(" time v(fire_b) v(xcore.outp) v(xcore.outn)\n")
        for row in zip(time, fire_b, middle, middle):
            stream.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def stress_wave():
    time = np.linspace(0, 12e-9, 12001)
    return {"time": time, "v(clk)": np.where((time > 1e-9) & (time < 6e-9), 1.2, 0.0),
            "v(dec)": np.where((time > 1e-9) & (time < 5e-9), 0.40, 0.0),
            "v(ref)": np.where((time > 1e-9) & (time < 5e-9), 0.30, 0.0),
            "v(xcore.tail)": np.where((time > 1e-9) & (time < 5e-9), 0.85, 0.30)}


class FakeContext:
    vdd = 1.2
    tclk = 10e-9


def results(tmp_path):
    cells = bench.FIT_CELLS + bench.CHECK_CELLS
    found = {f"law{part}": [read(cell) for cell in cells[part::3]] for part in range(3)}
    wave_file(tmp_path / "balanced")
    found["flip"] = dict(flip(THRESHOLD), final=read(5000.0, THRESHOLD), wave=str(tmp_path / "balanced"))
    for seed, offset in zip(bench.SEEDS, OFFSETS):
        found[f"sample{seed}"] = flip(offset)
    found["ap_screen"] = flip(THRESHOLD, REFERENCE + SERIES)
    found["p_screen"] = flip(THRESHOLD, 1 / (1 / REFERENCE + 1 / PARALLEL))
    found["drift10"] = flip(THRESHOLD + DRIFT_SHIFT)
    found["stress"] = {"thresholds": {"dec": 0.38, "ref": 0.38}, "waves": {1: stress_wave(), 0: stress_wave()}}
    frequency = np.logspace(2, 11, 181)
    found["noise"] = {"frequency": frequency, "density": np.full_like(frequency, 100e-9), "level": 0.56}
    found["pair"] = {"aged_width": 3e-6, "twin_width": 3e-6}
    return found


def test_figures_of_a_known_model(tmp_path):
    print("law, margins, offset, noise, failure rates, screens and drift from synthetic runs")
    found, details = bench.figures(results(tmp_path), FakeContext(), [10.0])
    assert found["margin_error_pct"] < 0.01
    assert found["law_gain_ua"] == pytest.approx(75.0, rel=1e-3)
    assert found["margin_ap_transistor_mv"] == pytest.approx(1e3 * law.split(TRUTH, 10e3, REFERENCE), rel=1e-9)
    assert found["threshold_mv"] == pytest.approx(8.0, abs=1e-3)
    assert found["offset_mean_mv"] == pytest.approx(1e3 * np.mean(OFFSETS), abs=1e-3)
    assert found["offset_sigma_mv"] == pytest.approx(1e3 * np.std(OFFSETS, ddof=1), abs=1e-3)
    assert found["screen_ap_series_ohm"] == pytest.approx(SERIES, rel=1e-5)
    assert found["screen_p_parallel_ohm"] == pytest.approx(PARALLEL, rel=1e-4)
    assert found["noise_integration_ps"] == pytest.approx(450.0, abs=2.0)
    bandwidth = 1 / (2 * found["noise_integration_ps"] * 1e-12)
    assert found["noise_estimate_mv"] == pytest.approx(1e3 * 100e-9 * math.sqrt(bandwidth - 1e3), rel=1e-6)
    assert found["nbti_shift_10mv_mv"] == pytest.approx(1e3 * DRIFT_SHIFT, abs=1e-3)
    assert found["nbti_duty_dec_ap_pct"] == pytest.approx(40.0, abs=0.1)
    assert found["nbti_vsg_dec_ap_mv"] == pytest.approx(550.0, abs=0.5)
    assert found["nbti_vsg_ref_ap_mv"] == pytest.approx(450.0, abs=0.5)

    # the rates are the failure integrals over the same draws
    draws = failure.draw(bench.DRAW_SEED, bench.DRAWS)
    split_p = law.split(TRUTH, draws["cell_p"], draws["reference"])
    split_ap = law.split(TRUTH, draws["cell_ap"], draws["reference"])
    sigma = math.hypot(np.std(OFFSETS, ddof=1), 1e-3 * found["noise_estimate_mv"])
    rate, _, _ = failure.rates(split_p, split_ap, np.mean(OFFSETS), sigma)
    assert found["fail_rate_pct"] == pytest.approx(100 * rate, rel=1e-3)
    ideal, _, _ = failure.rates(split_p, split_ap, 0.0, 0.0)
    assert found["fail_rate_ideal_pct"] == pytest.approx(100 * ideal, rel=1e-3)
    assert details["curve"][0][0] == 0.0


def test_a_wrong_transistor_read_fails(tmp_path):
    print("a 10 kOhm read that decides the wrong way at FIRE gives no margin to compare")
    broken = results(tmp_path)
    broken["law2"][-1] = read(10000.0, -0.02)
    with pytest.raises(bench.BenchError):
        bench.figures(broken, FakeContext(), [10.0])


def test_a_missing_balanced_wave_fails(tmp_path):
    print("the balanced read's waveform file is missing")
    broken = results(tmp_path)
    os.remove(broken["flip"]["wave"])
    with pytest.raises(spice.SimulationError):
        bench.figures(broken, FakeContext(), [10.0])


@pytest.mark.parametrize("pairs, worst", [
    (((90.0, 100.0), (100.0, 105.0)), 10.0),
    (((100.0, 105.0), (90.0, 100.0)), 10.0),
    (((110.0, 100.0), (99.0, 100.0)), 10.0),
    (((99.0, 100.0), (110.0, 100.0)), 10.0),
])
def test_worst_error_in_both_orders(pairs, worst):
    print(f"worse error of {pairs}")
    assert bench.worst_error(*pairs) == pytest.approx(worst)


def test_worst_error_needs_a_positive_margin():
    with pytest.raises(ValueError):
        bench.worst_error((50.0, 100.0), (10.0, -5.0))


def test_command_without_signoff_fails(monkeypatch, capsys):
    print("the command outside sign-off prints an error and exits 1")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert "Error: model:" in capsys.readouterr().out


def test_ten_year_drift_of_the_all_ones_pattern():
    print("phi = 1, A = 1 mV, B = 0: each device shifts by A, so the asymmetry is 0; with B the busier device leads")
    found = {"nbti_vsg_dec_ap_mv": 560.0, "nbti_duty_dec_ap_pct": 40.0, "nbti_vsg_ref_ap_mv": 500.0,
             "nbti_duty_ref_ap_pct": 25.0}
    flat = {"a": 1e-3, "b": 0.0, "c": 1.0, "beta": 0.0, "tox": 1.0, "phi0": 1.0, "e0": 0.0}
    drift = bench.ten_year_drift(found, flat)
    assert drift["nbti_ten_year_dec_mv"] == pytest.approx(1.0)
    assert drift["nbti_ten_year_asymmetry_mv"] == pytest.approx(0.0)
    rising = dict(flat, b=1e-3)
    drift = bench.ten_year_drift(found, rising)
    seconds = 10 * 365.25 * 86400
    assert drift["nbti_ten_year_asymmetry_mv"] == pytest.approx(math.log((1 + 0.40 * seconds) / (1 + 0.25 * seconds)))


def test_constants_file_must_be_complete(tmp_path):
    print("a constants file without e0")
    from model.__main__ import read_constants
    path = tmp_path / "nbti.toml"
    path.write_text("a = 1e-3\nb = 2e-3\nc = 1.0\nbeta = 0.0\ntox = 1.0\nphi0 = 1.0\n")
    with pytest.raises(ValueError):
        read_constants(str(path))
    path.write_text(path.read_text() + "e0 = 0.1\n")
    assert read_constants(str(path))["e0"] == 0.1
