"""KUSL read checks from tile waveforms."""

import argparse
import glob
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from printout import BenchError, report


# Waveform files

def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    if not os.path.isfile(path):
        raise BenchError(f"no waveform file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            rows = np.array([[float(word) for word in line.split()] for line in stream if line.strip()])
        except ValueError as error:
            raise BenchError(f"{path}: unreadable number ({error})") from None
    if not names or names[0].lower() != "time":
        raise BenchError(f"{path}: the first line does not name the columns, starting with time")
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names but rows of another width, or no rows")
    if np.any(np.diff(rows[:, 0]) < 0) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: time runs backwards or a value is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(data, *names):
    """The first column found under one of the names (ngspice may or may not write v(...))."""
    for name in names:
        for key in (name, f"v({name})"):
            if key in data:
                return data[key]
    raise BenchError(f"no column {' or '.join(names)} in the waveforms (found: {', '.join(sorted(data))})")


# Edges and levels

def crossings(time, wave, level, direction, start=-math.inf, stop=math.inf):
    """Times where wave crosses level going up (+1) or down (-1) within [start, stop), linearly interpolated."""
    above = wave >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if rising != (direction > 0):
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment < stop:
            found.append(float(moment))
    return found


def value_at(time, wave, moment):
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"the waveforms end before {moment * 1e9:.3f} ns")
    return float(np.interp(moment, time, wave))


# One read a clock cycle

@dataclass
class Read:
    index: int
    edge: float
    address: int
    expected: int
    decided: int = None      # the StrongARM's decision in this cycle, or None
    value: int = None        # RD at the end of the cycle
    crossing: float = None   # RD's 50% crossing toward the expected level, when it moved
    fire: float = None       # FIRE_B's 50% fall, where the StrongARM fires
    margin: float = None     # volts, positive for the right sign
    ok: bool = False

    @property
    def delay(self):
        return None if self.crossing is None else self.crossing - self.edge


def bit(table, address):
    return (table >> address) & 1


def reads(data, table, vdd, tclk, least=2):
    """Every whole clock cycle of a run as a Read, the first being the lead-in. Expected bits follow the table at
    the address seen on A3..A0 at the edge."""
    time = data["time"]
    half = vdd / 2
    clock, rd = column(data, "clk"), column(data, "rd")
    dec, ref, fire = column(data, "xtile.dec", "dec"), column(data, "xtile.ref", "ref"), column(data, "xtile.fire_b", "fire_b")
    outp, outn = column(data, "xtile.xcore.outp", "outp"), column(data, "xtile.xcore.outn", "outn")
    address_lines = [column(data, f"a{k}") for k in range(4)]
    edges = crossings(time, clock, half, +1)
    if not edges:
        raise BenchError("CLK never rose")
    found = []
    for index, edge in enumerate(edges):
        end = min(edge + tclk, time[-1])
        if end - edge < 0.9 * tclk:
            break
        address = sum((value_at(time, line, edge) > half) << k for k, line in enumerate(address_lines))
        read = Read(index, edge, address, bit(table, address))
        # Both latch outputs rise together before one wins, so the decision is read as their
        # difference late in the evaluation, just before CLK falls and resets the latch.
        late = edge + 0.45 * tclk
        split = value_at(time, outp, late) - value_at(time, outn, late)
        read.decided = 1 if split > half else 0 if split < -half else None
        read.value = int(value_at(time, rd, end - 0.01 * tclk) > half)
        falls = crossings(time, fire, half, -1, edge, edge + tclk / 2)
        if falls:
            read.fire = falls[0]
            difference = value_at(time, dec, read.fire) - value_at(time, ref, read.fire)
            read.margin = difference if read.expected else -difference
        moved = crossings(time, rd, half, +1 if read.expected else -1, edge, end)
        read.crossing = moved[0] if moved else None
        found.append(read)
    if len(found) < least:
        raise BenchError(f"the run holds {len(found)} whole reads, fewer than {least}")
    for before, read in zip(found, found[1:]):
        must_move = read.expected != before.expected
        moved_once = read.crossing is not None and not crossings(time, rd, half, -1 if read.expected else +1, read.edge, read.edge + tclk)
        read.ok = (read.decided == read.expected == read.value) and (moved_once if must_move else read.crossing is None)
    return found


def counted(found):
    """The reads after the lead-in."""
    return found[1:]


# Benches

def _vdd_tclk():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TCLK"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TCLK must be set") from None


def _table_files(folder, stem):
    """Files STEM_TABLE.dat, TABLE in decimal, in the order of the number."""
    files = glob.glob(os.path.join(folder, f"{stem}_*.dat"))
    tables = []
    for path in files:
        match = re.fullmatch(rf"{stem}_(\d+)\.dat", os.path.basename(path))
        if not match:
            raise BenchError(f"unexpected file {path}")
        tables.append((int(match[1]), path))
    if not tables:
        raise BenchError(f"no {stem}_*.dat waveforms in {folder}")
    return sorted(tables)


def readall(folder, vdd, tclk, tables=(0x6996, 0x9669), stem="readall", must_move=True, stages_of=None):
    """bits_ok, delay_ns, margin_mv over the tables read in full, every read checked; with stages_of, the
    figures it gives from the (read, waveforms) pairs too."""
    files = dict(_table_files(folder, stem))
    if sorted(files) != sorted(tables):
        raise BenchError(f"expected the tables {sorted(tables)}, found {sorted(files)}")
    every = []
    for table in tables:
        data = load(files[table])
        found = counted(reads(data, table, vdd, tclk))
        if must_move:
            for before, read in zip([None] + found, found):
                if before is not None and before.expected == read.expected:
                    raise BenchError(f"table {table}: read {read.index} does not move RD, so the sequence is wrong")
        addresses = sorted(read.address for read in found)
        if addresses != list(range(16)):
            raise BenchError(f"table {table}: the reads covered addresses {addresses}, not each of 0..15 once")
        every += [(read, data) for read in found]
    reads_made = [read for read, _ in every]
    delays = [read.delay for read in reads_made if read.delay is not None]
    margins = [read.margin for read in reads_made]
    figures = {
        "bits_ok": sum(read.ok for read in reads_made),
        "delay_ns": max(delays) * 1e9 if delays else math.nan,
        "margin_mv": min(margins) * 1e3 if None not in margins else math.nan,
    }
    if stages_of is not None:
        figures |= stages_of(every, vdd, tclk)
    return figures


# Nodes of the read path inside the tile, as the extracted core names them, then the schematic
STAGE_NODES = {
    "en_b": ("xtile.xcore.en_b",),
    "setb": ("xtile.xcore.xsr_setb", "xtile.xcore.xsr.setb"),
    "rstb": ("xtile.xcore.xsr_rstb", "xtile.xcore.xsr.rstb"),
}


def stages(every, vdd, tclk):
    """Each stage's time after the edge for the slowest read (EN_B falls, FIRE_B falls, the winning StrongARM
    output at VDD/2, SETB for a 1 or RSTB for a 0 falls, RD at 50%), and the least P margin at FIRE_B."""
    timed = [(read, data) for read, data in every if read.delay is not None]
    if not timed:
        # A read path that never moves RD fails its bits_ok already; it has no stage to time.
        print("readout: no read moved RD, so no stage is timed", file=sys.stderr)
        return {}
    read, data = max(timed, key=lambda pair: pair[0].delay)
    if read.fire is None or read.decided is None:
        raise BenchError(f"the slowest read, {read.index}, has no FIRE_B fall or no decision")
    time = data["time"]
    half = vdd / 2
    stop = read.edge + tclk / 2

    def first(wave, direction, start, what):
        found = crossings(time, wave, half, direction, start, stop)
        if not found:
            raise BenchError(f"read {read.index}: {what} does not cross VDD/2 in the evaluation")
        return found[0]

    winner = column(data, "xtile.xcore.outp", "outp") if read.decided else column(data, "xtile.xcore.outn", "outn")
    side = "setb" if read.decided else "rstb"
    moments = {
        "enb": first(column(data, *STAGE_NODES["en_b"]), -1, read.edge, "EN_B"),
        "fire_b": read.fire,
        "sa": first(winner, +1, read.fire, "the winning StrongARM output"),
        "setb_rstb": first(column(data, *STAGE_NODES[side]), -1, read.fire, side.upper()),
        "rd": read.crossing,
    }
    figures = {f"stage_{name}_ns": (moment - read.edge) * 1e9 for name, moment in moments.items()}
    p_margins = [read.margin for read, _ in every if read.expected == 0]
    figures["p_margin_fire_b_mv"] = min(p_margins) * 1e3 if p_margins and None not in p_margins else math.nan
    return figures


# Screen cases by address, as the screen bench sets the cells: (name, kind of screen)
SCREEN_CELLS = {5: ("ap7k", "ap"), 10: ("ap10k", "ap"), 3: ("p5k", "p"), 12: ("p4k", "p")}


def screen(folder, vdd, tclk):
    """ap7k_flagged, ap10k_passes, p5k_flagged, p4k_passes from normal and screen reads of four cells, the count
    of those four that are wrong (wrong_decisions), each read's DEC - REF at FIRE_B's fall in mV, and the RD delay
    of each read that moves RD, in ns."""
    data = load(os.path.join(folder, "screen.dat"))
    time = data["time"]
    dec, ref = column(data, "xtile.dec", "dec"), column(data, "xtile.ref", "ref")
    rd = column(data, "rd")
    values, figures = {}, {}
    for read in counted(reads(data, 0, vdd, tclk)):
        if read.address not in SCREEN_CELLS:
            raise BenchError(f"read {read.index} is of address {read.address}, which holds no screen case")
        name, kind = SCREEN_CELLS[read.address]
        on_ap = value_at(time, column(data, "scr_ap"), read.edge) > vdd / 2
        on_p = value_at(time, column(data, "scr_p"), read.edge) > vdd / 2
        if (on_ap and kind == "p") or (on_p and kind == "ap"):
            raise BenchError(f"read {read.index} of {name} uses the other screen")
        mode = "screen" if on_ap or on_p else "normal"
        if (name, mode) in values:
            raise BenchError(f"{name} is read twice in {mode} mode")
        # A read counts only when the StrongARM decided and RD holds that decision.
        values[(name, mode)] = read.decided if read.decided == read.value else None
        if read.fire is not None:
            figures[f"{name}_{mode}_mv"] = (value_at(time, dec, read.fire) - value_at(time, ref, read.fire)) * 1e3
        if read.decided is not None:
            # the screen bench reads against no table, so time RD's move toward the value decided
            moved = crossings(time, rd, vdd / 2, +1 if read.decided else -1, read.edge, read.edge + tclk)
            if moved:
                figures[f"{name}_{mode}_delay_ns"] = (moved[0] - read.edge) * 1e9
    missing = [f"{name} {mode}" for name, _ in SCREEN_CELLS.values() for mode in ("normal", "screen") if (name, mode) not in values]
    if missing:
        raise BenchError(f"no read of {', '.join(missing)}")
    flags = {
        "ap7k_flagged": values[("ap7k", "normal")] == 1 and values[("ap7k", "screen")] == 0,
        "ap10k_passes": values[("ap10k", "normal")] == 1 and values[("ap10k", "screen")] == 1,
        "p5k_flagged": values[("p5k", "normal")] == 0 and values[("p5k", "screen")] == 1,
        "p4k_passes": values[("p4k", "normal")] == 0 and values[("p4k", "screen")] == 0,
    }
    # Wrong screen decisions: each of the four cases judged on its normal and screen reads together
    wrong = sum(1 for flag in flags.values() if not flag)
    return {name: int(flag) for name, flag in flags.items()} | {"wrong_decisions": wrong} | figures


def wake(folder, vdd, tclk, step=0.5e-9, need=3):
    """wake_ns: the earliest first-edge delay T on the grid at which an AP and a P cell both read right, with the next
    two grid steps right too, plus that AP read's RD delay. The deck ends its scan early on a look of its own; every
    point it ran is judged here, and a grid that ends before three right points running gives no figure."""
    runs = {}
    for path in glob.glob(os.path.join(folder, "wake_*.dat")):
        match = re.fullmatch(r"wake_(ap|p)_(\d+)\.dat", os.path.basename(path))
        if not match:
            raise BenchError(f"unexpected file {path}")
        runs[(match[1], int(match[2]))] = path
    grid = sorted({picoseconds for _, picoseconds in runs})
    if not grid or any((kind, picoseconds) not in runs for kind in ("ap", "p") for picoseconds in grid):
        raise BenchError(f"wake runs missing: need an AP and a P run at each grid point, found {sorted(runs)}")
    if any(round((later - earlier) * 1e-12 / step) != 1 for earlier, later in zip(grid, grid[1:])):
        raise BenchError(f"the wake grid is not in steps of {step * 1e9:g} ns: {grid}")
    right, delay = {}, {}
    for picoseconds in grid:
        ap, p = (_wake_read(runs[(kind, picoseconds)], vdd, tclk, kind) for kind in ("ap", "p"))
        right[picoseconds] = ap[0] and p[0]
        delay[picoseconds] = ap[1]
    for position, picoseconds in enumerate(grid):
        following = grid[position:position + need]
        if len(following) == need and all(right[one] for one in following):
            return {"wake_ns": delay[picoseconds] * 1e9, "first_edge_ns": picoseconds * 1e-3}
    raise BenchError(f"no grid point from {grid[0] * 1e-3:g} to {grid[-1] * 1e-3:g} ns reads right {need} times running")


def _wake_read(path, vdd, tclk, kind, limit=2.5e-9, least_margin=0.050):
    """(right, SLEEP 50% fall to RD 50%) of the first read after wake. The first read must give what every read
    gives: the StrongARM's right decision, |DEC - REF| of least_margin at FIRE_B's fall, and RD right within limit of its
    edge (an AP read sets RD; a P read leaves the cleared RD low)."""
    data = load(path)
    time = data["time"]
    half = vdd / 2
    release = crossings(time, column(data, "sleep"), half, -1)
    if len(release) != 1:
        raise BenchError(f"{path}: SLEEP does not fall exactly once")
    expected = 1 if kind == "ap" else 0
    found = reads(data, expected, vdd, tclk, least=1)
    first = found[0]
    if first.edge <= release[0]:
        raise BenchError(f"{path}: CLK rose before SLEEP fell")
    rd = column(data, "rd")
    in_time = (value_at(time, rd, first.edge + limit) > half) == expected
    good = (first.decided == expected and first.value == expected and in_time
            and first.margin is not None and first.margin >= least_margin)
    if kind == "ap":
        good = good and first.crossing is not None and first.delay <= limit
        return good, (first.crossing or math.nan) - release[0]
    return good, math.nan


def energy(folder, vdd, tclk, stem="readall"):
    """energy_pj: energy from VDD per counted read, over every table's run."""
    total, count = 0.0, 0
    for table, path in _table_files(folder, stem):
        data = load(path)
        time = data["time"]
        found = counted(reads(data, table, vdd, tclk))
        start, stop = found[0].edge, found[-1].edge + tclk
        window = (time >= start) & (time <= stop)
        power = -column(data, "vdd") * column(data, "i(vsup)", "vsup#branch")
        total += float(np.trapezoid(power[window], time[window]))
        count += len(found)
    if total <= 0:
        raise BenchError("the supply delivered no energy: check the sign of i(vsup)")
    return {"energy_pj": total / count * 1e12, "reads": count}


BENCHES = {
    "readall": lambda folder, vdd, tclk: readall(folder, vdd, tclk, stages_of=stages),
    "addrmap": lambda folder, vdd, tclk: readall(folder, vdd, tclk, (0xAAAA, 0xCCCC, 0xF0F0, 0xFF00), "addrmap", False),
    "screen": screen,
    "wake": wake,
    "energy": energy,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="KUSL read figures from a bench's waveforms")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    print(f"readout: {args.bench} in {args.dir}", file=sys.stderr)

    def compute():
        vdd, tclk = _vdd_tclk()
        return BENCHES[args.bench](args.dir, vdd, tclk)

    return report(args.bench, compute)


if __name__ == "__main__":
    sys.exit(main())
