"""Read checks on synthetic waveforms with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import readout  # noqa: E402

VDD, TCLK, LEAD = 1.2, 10e-9, 20e-9
STEP = 10e-12


def gray(m):
    return m ^ (m >> 1)


def sequence(reads=17):
    """Gray order with a lead-in of address 8, as the benches read."""
    return [gray((n - 1) % 16) for n in range(reads)]


def ramp(time, start, before, after, width=50e-12):
    return before + (after - before) * np.clip((time - start) / width, 0, 1)


def synthetic(table, addresses, delays=None, margins=None, wrong=(), silent=(), fire_at=1.1e-9, rd_start=0,
              enb_at=0.2e-9, sa_after=0.2e-9, latch_after=0.3e-9):
    """Waveforms of one run: read n at LEAD + n TCLK, RD moving delay[n] after the edge, DEC-REF at FIRE_B's fall
    set by margin[n] in the right direction; reads in `wrong` decide the wrong way, reads in `silent` never fire.
    EN_B falls enb_at after the edge, the winning output crosses VDD/2 sa_after FIRE_B's fall, and SETB (a 1) or
    RSTB (a 0) falls through VDD/2 latch_after it."""
    count = len(addresses)
    delays = delays or [1.5e-9] * count
    margins = margins or [0.08] * count
    end = LEAD + count * TCLK
    time = np.arange(0, end + STEP / 2, STEP)
    clk, rd, fire_b = np.zeros_like(time), np.full_like(time, rd_start * VDD), np.full_like(time, VDD)
    en_b, setb, rstb = np.full_like(time, VDD), np.full_like(time, VDD), np.full_like(time, VDD)
    dec, ref = np.full_like(time, 0.25), np.full_like(time, 0.25)
    outp, outn = np.zeros_like(time), np.zeros_like(time)
    lines = [np.zeros_like(time) for _ in range(4)]
    level = rd_start
    for n, address in enumerate(addresses):
        edge = LEAD + n * TCLK
        cycle = (time >= edge - TCLK / 2) & (time < edge + TCLK / 2)
        for k in range(4):
            lines[k][cycle] = VDD * ((address >> k) & 1)
        high = (time >= edge) & (time < edge + TCLK / 2)
        clk[high] = VDD
        en_b[(time >= edge + enb_at) & (time < edge + TCLK / 2)] = 0
        decided = ((table >> address) & 1) ^ (n in wrong)
        if n in silent:
            continue
        firing = edge + fire_at
        fired = (time >= firing) & (time < edge + TCLK / 2)
        fire_b[fired] = 0
        (setb if decided else rstb)[(time >= firing + latch_after) & (time < edge + TCLK / 2)] = 0
        sign = 1 if decided else -1
        settle = (time >= edge) & (time < edge + TCLK / 2)
        dec[settle] = 0.25 + sign * margins[n] / 2
        ref[settle] = 0.25 - sign * margins[n] / 2
        (outp if decided else outn)[(time >= firing + sa_after) & (time < edge + TCLK / 2)] = VDD
        if decided != level:
            crossing = edge + delays[n]
            after = time >= crossing - 25e-12
            rd[after] = ramp(time[after], crossing - 25e-12, level * VDD, decided * VDD)
            level = decided
    return {"time": time, "v(clk)": clk, "v(rd)": rd, "v(xtile.fire_b)": fire_b, "v(xtile.dec)": dec, "v(xtile.ref)": ref,
            "v(xtile.xcore.outp)": outp, "v(xtile.xcore.outn)": outn, "v(sleep)": np.zeros_like(time),
            "v(scr_ap)": np.zeros_like(time), "v(scr_p)": np.zeros_like(time), "v(xtile.xcore.en_b)": en_b,
            "v(xtile.xcore.xsr_setb)": setb, "v(xtile.xcore.xsr_rstb)": rstb,
            **{f"v(a{k})": lines[k] for k in range(4)}}


def write(folder, name, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(os.path.join(folder, name), "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def test_crossing_interpolates_and_keeps_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert readout.crossings(time, wave, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert readout.crossings(time, wave, 0.25, -1) == pytest.approx([1.75])


def test_readall_known_answer(tmp_path):
    for table in (0x6996, 0x9669):
        write(tmp_path, f"readall_{table}.dat", synthetic(table, sequence()))
    figures = readout.readall(str(tmp_path), VDD, TCLK)
    assert figures["bits_ok"] == 32
    assert figures["delay_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["margin_mv"] == pytest.approx(80, abs=0.5)


@pytest.mark.parametrize("order", [(0.9e-9, 1.8e-9), (1.8e-9, 0.9e-9)])
def test_readall_takes_the_worst_delay_and_margin_in_either_order(tmp_path, order):
    delays = [1.0e-9] * 17
    margins = [0.1] * 17
    delays[3], delays[9] = order
    margins[3], margins[9] = (0.06, 0.12) if order[0] < order[1] else (0.12, 0.06)
    write(tmp_path, "readall_27030.dat", synthetic(0x6996, sequence(), delays, margins))
    write(tmp_path, "readall_38505.dat", synthetic(0x9669, sequence()))
    figures = readout.readall(str(tmp_path), VDD, TCLK)
    assert figures["delay_ns"] == pytest.approx(1.8, abs=0.02)
    assert figures["margin_mv"] == pytest.approx(60, abs=0.5)


def test_stages_of_the_slowest_read(tmp_path):
    print("read 10 (a 1) is the slowest at 1.8 ns; every stage is timed on it, and P margins of 70 and 55 mV")
    delays = [1.0e-9] * 17
    delays[10] = 1.8e-9
    margins = [0.1] * 17
    margins[3] = 0.055
    table = 0x6996
    first = [(table >> address) & 1 for address in sequence()]
    assert first[10] == 1 and first[3] == 0
    write(tmp_path, "readall_27030.dat", synthetic(table, sequence(), delays, margins))
    write(tmp_path, "readall_38505.dat", synthetic(0x9669, sequence(), margins=[0.07] * 17))
    figures = readout.BENCHES["readall"](str(tmp_path), VDD, TCLK)
    assert figures["stage_enb_ns"] == pytest.approx(0.2, abs=0.011)
    assert figures["stage_fire_b_ns"] == pytest.approx(1.1, abs=0.011)
    assert figures["stage_sa_ns"] == pytest.approx(1.3, abs=0.011)
    assert figures["stage_setb_rstb_ns"] == pytest.approx(1.4, abs=0.011)
    assert figures["stage_rd_ns"] == pytest.approx(1.8, abs=0.011)
    assert figures["p_margin_fire_b_mv"] == pytest.approx(55, abs=0.5)


@pytest.mark.parametrize("decided_zero", [False, True])
def test_stages_follow_the_winning_side(tmp_path, decided_zero):
    print("the slowest read is a 0 or a 1: RSTB or SETB is the latch's stage, and the other never falls")
    table = 0x6996
    first = [(table >> address) & 1 for address in sequence()]
    slow = next(n for n in range(1, 17) if first[n] == (0 if decided_zero else 1))
    delays = [1.0e-9] * 17
    delays[slow] = 2.0e-9
    write(tmp_path, "readall_27030.dat", synthetic(table, sequence(), delays, latch_after=0.45e-9))
    write(tmp_path, "readall_38505.dat", synthetic(0x9669, sequence()))
    figures = readout.BENCHES["readall"](str(tmp_path), VDD, TCLK)
    assert figures["stage_setb_rstb_ns"] == pytest.approx(1.55, abs=0.011)
    assert figures["stage_rd_ns"] == pytest.approx(2.0, abs=0.011)


def test_stages_fail_without_the_stage_nodes(tmp_path):
    for table in (0x6996, 0x9669):
        data = synthetic(table, sequence())
        del data["v(xtile.xcore.en_b)"]
        write(tmp_path, f"readall_{table}.dat", data)
    with pytest.raises(readout.BenchError, match="en_b"):
        readout.BENCHES["readall"](str(tmp_path), VDD, TCLK)
    figures = readout.readall(str(tmp_path), VDD, TCLK)
    assert "stage_enb_ns" not in figures


def test_a_read_path_that_never_moves_rd_gives_no_stages_and_no_error(tmp_path):
    print("every read decides 0 and RD stays low: bits_ok counts only the 0 reads, no stage figure")
    for table in (0x6996, 0x9669):
        write(tmp_path, f"readall_{table}.dat", synthetic(0, sequence()))
    figures = readout.BENCHES["readall"](str(tmp_path), VDD, TCLK)
    assert figures["bits_ok"] < 32
    assert not any(name.startswith("stage_") for name in figures)


def test_a_wrong_decision_and_a_read_that_never_fires_are_not_counted(tmp_path):
    write(tmp_path, "readall_27030.dat", synthetic(0x6996, sequence(), wrong={4}))
    write(tmp_path, "readall_38505.dat", synthetic(0x9669, sequence(), silent={7}))
    figures = readout.readall(str(tmp_path), VDD, TCLK)
    # Each bad read fails, and so does the read after it, which then finds RD already at its value.
    assert figures["bits_ok"] == 28
    assert math.isnan(figures["margin_mv"])


def test_a_reversed_address_bus_is_caught_by_the_address_tables(tmp_path):
    # Cell i answers at address reverse(i): bit = A0 then reads A3 of the real address.
    def reverse(address):
        return int(f"{address:04b}"[::-1], 2)
    tables = (0xAAAA, 0xCCCC, 0xF0F0, 0xFF00)
    for table in tables:
        stored = sum(((table >> reverse(address)) & 1) << address for address in range(16))
        write(tmp_path, f"addrmap_{table}.dat", synthetic(stored, sequence()))
    figures = readout.BENCHES["addrmap"](str(tmp_path), VDD, TCLK)
    assert figures["bits_ok"] < 64
    # The checkerboard cannot see it: parity does not change when address bits are reordered.
    for table in (0x6996, 0x9669):
        stored = sum(((table >> reverse(address)) & 1) << address for address in range(16))
        assert stored == table


def test_readall_refuses_a_sequence_that_does_not_move_rd(tmp_path):
    for table in (0x6996, 0x9669):
        write(tmp_path, f"readall_{table}.dat", synthetic(table, [8] + list(range(16))))
    with pytest.raises(readout.BenchError, match="does not move RD"):
        readout.readall(str(tmp_path), VDD, TCLK)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(readout.BenchError, match="no readall"):
        readout.readall(str(tmp_path), VDD, TCLK)
    write(tmp_path, "readall_27030.dat", synthetic(0x6996, sequence()))
    with pytest.raises(readout.BenchError, match="expected the tables"):
        readout.readall(str(tmp_path), VDD, TCLK)
    path = tmp_path / "readall_38505.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 garbage\n")
    with pytest.raises(readout.BenchError, match="unreadable"):
        readout.readall(str(tmp_path), VDD, TCLK)


def test_energy_integrates_the_supply_per_read(tmp_path):
    data = synthetic(0x6996, sequence())
    data["v(vdd)"] = np.full_like(data["time"], VDD)
    data["i(vsup)"] = np.full_like(data["time"], -50e-6)  # 50 uA out of the source: 0.6 pJ in 10 ns
    write(tmp_path, "readall_27030.dat", data)
    figures = readout.energy(str(tmp_path), VDD, TCLK)
    assert figures["energy_pj"] == pytest.approx(0.6, rel=0.01)
    data["i(vsup)"] = -data["i(vsup)"]
    write(tmp_path, "readall_27030.dat", data)
    with pytest.raises(readout.BenchError, match="sign"):
        readout.energy(str(tmp_path), VDD, TCLK)


def screen_run(decisions, delays=None):
    """Reads of the screen bench: lead-in, then each cell normal and screened, deciding as given."""
    plan = [(0, 0, 0), (5, 0, 0), (5, 1, 0), (10, 0, 0), (10, 1, 0), (3, 0, 0), (3, 0, 1), (12, 0, 0), (12, 0, 1)]
    table = 0
    for n, (address, _, _) in enumerate(plan):
        table |= decisions[n] << address if n else 0
    addresses = [address for address, _, _ in plan]
    # Decisions differ per read of the same address, so build per read with `wrong`.
    wrong = {n for n, (address, _, _) in enumerate(plan) if n and ((table >> address) & 1) != decisions[n]}
    data = synthetic(table, addresses, delays=delays, wrong=wrong)
    for n, (_, on_ap, on_p) in enumerate(plan):
        edge = LEAD + n * TCLK
        cycle = (data["time"] >= edge - TCLK / 2) & (data["time"] < edge + TCLK / 2)
        data["v(scr_ap)"][cycle] = VDD * on_ap
        data["v(scr_p)"][cycle] = VDD * on_p
    return data


def test_screen_flags_weak_cells_and_passes_good_ones(tmp_path):
    write(tmp_path, "screen.dat", screen_run([0, 1, 0, 1, 1, 0, 1, 0, 0]))
    figures = readout.screen(str(tmp_path), VDD, TCLK)
    assert (figures["ap7k_flagged"], figures["ap10k_passes"], figures["p5k_flagged"], figures["p4k_passes"]) == (1, 1, 1, 1)
    assert figures["wrong_decisions"] == 0


def test_screen_misses_are_reported_as_zero(tmp_path):
    # The weak AP cell escapes its screen; the good P cell is wrongly flagged.
    write(tmp_path, "screen.dat", screen_run([0, 1, 1, 1, 1, 0, 1, 0, 1]))
    figures = readout.screen(str(tmp_path), VDD, TCLK)
    assert (figures["ap7k_flagged"], figures["ap10k_passes"], figures["p5k_flagged"], figures["p4k_passes"]) == (0, 1, 1, 0)
    assert figures["wrong_decisions"] == 2


def test_screen_counts_a_wrong_normal_read(tmp_path):
    # The good AP cell reads 0 in normal mode: one wrong decision, though its screen read is right.
    write(tmp_path, "screen.dat", screen_run([0, 1, 0, 0, 1, 0, 1, 0, 0]))
    figures = readout.screen(str(tmp_path), VDD, TCLK)
    assert figures["ap10k_passes"] == 0 and figures["wrong_decisions"] == 1


def test_screen_times_the_reads_that_move_rd(tmp_path):
    # Reads 1 to 8 move RD 1.5 ns after their edge except the 5 kOhm cell's screen read, at 2.4 ns; reads that
    # leave RD where it was (the 4 kOhm cell's two 0s after a 0) get no delay.
    decisions = [0, 1, 0, 1, 1, 0, 1, 0, 0]
    delays = [1.5e-9] * 9
    delays[6] = 2.4e-9
    data = screen_run(decisions, delays)
    write(tmp_path, "screen.dat", data)
    figures = readout.screen(str(tmp_path), VDD, TCLK)
    assert figures["p5k_screen_delay_ns"] == pytest.approx(2.4, abs=0.02)
    assert figures["ap7k_normal_delay_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["p5k_normal_delay_ns"] == pytest.approx(1.5, abs=0.02)  # RD falls here
    assert "p4k_screen_delay_ns" not in figures


def wake_run(first_edge, right, kind, delay=1.5e-9, margin=0.08):
    """One wake run: SLEEP falls at 2 ns, CLK first rises first_edge later; the read is right or not."""
    table = 1 if kind == "ap" else 0
    global LEAD
    saved, LEAD = LEAD, 2e-9 + first_edge
    try:
        data = synthetic(table, [0, 0], wrong=set() if right else {0}, margins=[margin, margin], delays=[delay, delay])
    finally:
        LEAD = saved
    data["v(sleep)"] = np.where(data["time"] < 2e-9, VDD, 0.0)
    return data


def test_wake_needs_three_right_grid_steps(tmp_path):
    pattern = {1000: False, 1500: True, 2000: False, 2500: True, 3000: True, 3500: True, 4000: True}
    for picoseconds, right in pattern.items():
        write(tmp_path, f"wake_ap_{picoseconds}.dat", wake_run(picoseconds * 1e-12, right, "ap"))
        write(tmp_path, f"wake_p_{picoseconds}.dat", wake_run(picoseconds * 1e-12, True, "p"))
    figures = readout.wake(str(tmp_path), VDD, TCLK)
    assert figures["first_edge_ns"] == pytest.approx(2.5)
    # SLEEP 50% to RD 50%: first edge 2.5 ns plus the 1.5 ns read.
    assert figures["wake_ns"] == pytest.approx(4.0, abs=0.02)


def wake_grid(tmp_path, first_right, stop=4500, **late):
    """A grid from 1 ns to before stop ps whose reads are right from first_right on; `late` spoils the AP read at 1.5 ns."""
    for picoseconds in range(1000, stop, 500):
        right = picoseconds >= first_right
        spoil = late if picoseconds == 1500 else {}
        write(tmp_path, f"wake_ap_{picoseconds}.dat", wake_run(picoseconds * 1e-12, right, "ap", **spoil))
        write(tmp_path, f"wake_p_{picoseconds}.dat", wake_run(picoseconds * 1e-12, right, "p"))


def test_wake_refuses_a_first_read_slower_than_a_read(tmp_path):
    # RD moves 2.6 ns after the 1.5 ns edge, past the 2.5 ns read delay, so 1.5 ns is not a start.
    wake_grid(tmp_path, 1500, delay=2.6e-9)
    assert readout.wake(str(tmp_path), VDD, TCLK)["first_edge_ns"] == pytest.approx(2.0)


def test_wake_refuses_a_first_read_with_small_margin(tmp_path):
    wake_grid(tmp_path, 1500, margin=0.045)
    assert readout.wake(str(tmp_path), VDD, TCLK)["first_edge_ns"] == pytest.approx(2.0)


def test_wake_takes_the_first_read_inside_both_limits(tmp_path):
    wake_grid(tmp_path, 1500, delay=2.4e-9, margin=0.055)
    figures = readout.wake(str(tmp_path), VDD, TCLK)
    assert figures["first_edge_ns"] == pytest.approx(1.5)
    assert figures["wake_ns"] == pytest.approx(1.5 + 2.4, abs=0.02)


def test_wake_fails_when_the_scan_ends_before_three_right_points(tmp_path):
    # The deck stops its scan on its own look; if that look was kinder than this judge, the grid
    # ends with two right points, and that is no figure.
    wake_grid(tmp_path, 1500, stop=2500)
    with pytest.raises(readout.BenchError, match="3 times running"):
        readout.wake(str(tmp_path), VDD, TCLK)


def test_wake_fails_when_a_grid_point_lacks_its_p_run(tmp_path):
    write(tmp_path, "wake_ap_1000.dat", wake_run(1e-9, True, "ap"))
    with pytest.raises(readout.BenchError, match="missing"):
        readout.wake(str(tmp_path), VDD, TCLK)


def test_main_prints_an_error_and_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TCLK", "1e-8")
    assert readout.main(["readall", "--dir", str(tmp_path)]) == 1
    assert "Error: readall" in capsys.readouterr().out


def test_the_common_mode_rise_of_both_latch_outputs_is_not_a_decision(tmp_path):
    data = synthetic(0x6996, sequence())
    time = data["time"]
    # read 5: both outputs rise to 0.6 VDD for 150 ps before one wins; read 9: neither wins
    edge5, edge9 = LEAD + 5 * TCLK, LEAD + 9 * TCLK
    bump = (time >= edge5 + 1.1e-9) & (time < edge5 + 1.25e-9)
    data["v(xtile.xcore.outp)"][bump] = 0.6 * VDD
    data["v(xtile.xcore.outn)"][bump] = 0.6 * VDD
    stuck = (time >= edge9 + 1.1e-9) & (time < edge9 + TCLK / 2)
    data["v(xtile.xcore.outp)"][stuck] = 0.5 * VDD
    data["v(xtile.xcore.outn)"][stuck] = 0.5 * VDD
    found = readout.reads(data, 0x6996, VDD, TCLK)
    assert found[5].decided == found[5].expected and found[5].ok
    assert found[9].decided is None and not found[9].ok
