"""KUSL latch reads at small inputs: set and reset pulses, and RD against the StrongARM's decision."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from printout import BenchError, report
from readout import column, crossings, load, value_at

# Input amplitudes the latch bench applies, mV, and the least number of reads of each
AMPLITUDES_MV = (1, 3, 10, 50)
LEAST_READS = {1: 6, 3: 6, 10: 6, 50: 4}
# The decision is read this long before FIRE_B rises, late in the evaluation
DECISION_LEAD = 0.3e-9
# RD is read this long before the next read fires
SETTLED_LEAD = 0.1e-9
# The input is read this long before FIRE_B's 50% fall, ahead of the kickback
INPUT_LEAD = 0.1e-9
# The deck's balance search spans +-BRACKET, volts, less its last step
BRACKET = 39.9e-3


@dataclass
class LatchRead:
    start: float             # FIRE_B's 50% fall
    stop: float              # the next read's FIRE_B fall, CLR's rise or the end of the run
    cleared: bool            # CLR high when the read fired
    input_mv: float          # INP - INN less the bench's offset VOS, just before the read fired
    amplitude: int           # the bench's amplitude nearest to |input_mv|
    decided: int = None      # sign of OUTP - OUTN late in the evaluation, None if under VDD/2 apart
    value: int = None        # RD at the end of the read, None between 10% and 90% of VDD
    set_pulse: bool = True   # SETB went below VDD/2 during the read
    reset_pulse: bool = True
    loser_peak: float = None  # highest level of the losing StrongARM output
    sa_delay: float = None   # FIRE_B fall to the winning output's 50% rise
    rd_delay: float = None   # FIRE_B fall to RD's 50% crossing toward the decision
    rd_glitch: float = None  # largest RD excursion toward the other level in a read that holds RD
    previous: int = None     # RD before the read
    bad: bool = True


def nearest_amplitude(input_mv):
    """The bench's amplitude that |input_mv| stands for; a value that is none of them is a bench fault."""
    size = abs(input_mv)
    if not math.isfinite(size) or size == 0:
        raise BenchError(f"an input of {input_mv} mV is none of the bench's amplitudes")
    best = min(AMPLITUDES_MV, key=lambda amplitude: abs(math.log(size / amplitude)))
    if not 0.8 <= size / best <= 1.25:
        raise BenchError(f"an input of {input_mv:.3f} mV is none of the bench's amplitudes {AMPLITUDES_MV}")
    return best


def level(value, vdd):
    """1 above 90% of VDD, 0 below 10%, None between."""
    return 1 if value > 0.9 * vdd else 0 if value < 0.1 * vdd else None


def latch_reads(data, vdd):
    """Every read of a latch run, judged: a read is bad when SETB and RSTB both pulse, or RD after it is not the
    StrongARM's decision, or either can't be read. Inputs are taken relative to the recorded offset VOS."""
    time = data["time"]
    half = vdd / 2
    fire_b, clr = column(data, "fire_b"), column(data, "clr")
    inp, inn, offset = column(data, "inp"), column(data, "inn"), column(data, "vos")
    outp, outn = column(data, "outp"), column(data, "outn")
    setb, rstb = column(data, "xsr.setb"), column(data, "xsr.rstb")
    rd = column(data, "rd")
    falls = crossings(time, fire_b, half, -1)
    rises = crossings(time, fire_b, half, +1)
    if not falls:
        raise BenchError("FIRE_B never fell")
    found = []
    previous = level(value_at(time, rd, falls[0]), vdd)
    for index, start in enumerate(falls):
        stop = falls[index + 1] if index + 1 < len(falls) else float(time[-1])
        release = [moment for moment in rises if start < moment < stop]
        # a clear ends the read's hold of RD
        clears = crossings(time, clr, half, +1, start, stop)
        if clears and release and clears[0] > release[0]:
            stop = clears[0]
        if not release:
            raise BenchError(f"FIRE_B does not rise after its fall at {start * 1e9:.3f} ns before {stop * 1e9:.3f} ns")
        if stop - release[0] < 2 * SETTLED_LEAD:
            raise BenchError(f"the run ends {(stop - release[0]) * 1e9:.3f} ns after the last read's FIRE_B rise")
        before = start - INPUT_LEAD
        input_mv = (value_at(time, inp, before) - value_at(time, inn, before) - value_at(time, offset, before)) * 1e3
        read = LatchRead(start, stop, value_at(time, clr, start) > half, input_mv, nearest_amplitude(input_mv))
        read.previous = previous
        split = value_at(time, outp, release[0] - DECISION_LEAD) - value_at(time, outn, release[0] - DECISION_LEAD)
        read.decided = 1 if split > half else 0 if split < -half else None
        read.value = level(value_at(time, rd, stop - SETTLED_LEAD), vdd)
        window = (time >= start) & (time < stop - SETTLED_LEAD)
        if not np.any(window):
            raise BenchError(f"no samples in the read at {start * 1e9:.3f} ns")
        read.set_pulse = bool(np.min(setb[window]) < half)
        read.reset_pulse = bool(np.min(rstb[window]) < half)
        if read.decided is not None:
            evaluation = (time >= start) & (time < release[0])
            winner, loser = (outp, outn) if read.decided else (outn, outp)
            read.loser_peak = float(np.max(loser[evaluation]))
            up = crossings(time, winner, half, +1, start, release[0])
            read.sa_delay = up[0] - start if up else None
            if read.previous is not None and read.value == read.decided:
                if read.previous != read.decided:
                    moved = crossings(time, rd, half, +1 if read.decided else -1, start, stop)
                    read.rd_delay = moved[0] - start if moved else None
                else:
                    # only an excursion toward the other level counts
                    toward = vdd - rd[window] if read.decided else rd[window]
                    read.rd_glitch = float(np.max(toward))
        read.bad = (read.set_pulse and read.reset_pulse) or read.decided is None or read.value != read.decided
        found.append(read)
        previous = read.value
    return found


def judge(found, vdd):
    """Figures of a latch run: bad reads in all and by amplitude, delays, clear, plateau."""
    counted = [read for read in found if not read.cleared]
    cleared = [read for read in found if read.cleared]
    figures = {"reads": len(counted), "bad_reads": sum(read.bad for read in counted)}
    for amplitude in AMPLITUDES_MV:
        these = [read for read in counted if read.amplitude == amplitude]
        if len(these) < LEAST_READS[amplitude]:
            raise BenchError(f"{len(these)} reads at {amplitude} mV, fewer than {LEAST_READS[amplitude]}")
        if amplitude < max(AMPLITUDES_MV) and not ({1, 0} <= {int(read.input_mv > 0) for read in these}):
            raise BenchError(f"the reads at {amplitude} mV are all of one sign")
        figures[f"bad_reads_{amplitude}mv"] = sum(read.bad for read in these)
    # delays from the large reads, which must each decide with the input's sign
    large = [read for read in counted if read.amplitude == max(AMPLITUDES_MV)]
    figures["wrong_large"] = sum(read.decided != int(read.input_mv > 0) for read in large)
    sa_delays = [read.sa_delay for read in large]
    moves = [read for read in large if read.previous is not None and read.previous != read.decided]
    if None in sa_delays or {read.decided for read in moves} != {0, 1} or None in [read.rd_delay for read in moves]:
        raise BenchError("the large reads do not give a StrongARM delay each and an RD rise and fall")
    figures["sa_delay_ns"] = max(sa_delays) * 1e9
    figures["rd_delay_ns"] = max(read.rd_delay for read in moves) * 1e9
    # clear: RD stays low through every cleared read although the StrongARM decides 1
    if len(cleared) < 2:
        raise BenchError(f"{len(cleared)} cleared reads, fewer than 2")
    figures["clr_ok"] = int(all(read.decided == 1 and read.value == 0 and not read.set_pulse for read in cleared))
    figures["clears_from_high"] = sum(read.previous == 1 for read in cleared)
    # the losing output's highest level, the plateau that the skewed gates must stay above
    peaks = [read.loser_peak for read in counted if read.loser_peak is not None]
    if peaks:
        figures["loser_peak_mv"] = max(peaks) * 1e3
    glitches = [read.rd_glitch for read in counted if read.rd_glitch is not None]
    figures["holds"] = len(glitches)
    if glitches:
        figures["rd_glitch_mv"] = max(glitches) * 1e3
    return figures


def clear_delays(data, vdd):
    """CLR's 50% rise to RD's 50% fall, for each clear that finds RD high."""
    time, clr, rd = data["time"], column(data, "clr"), column(data, "rd")
    delays = []
    for moment in crossings(time, clr, vdd / 2, +1):
        if level(value_at(time, rd, moment), vdd) == 1:
            falls = crossings(time, rd, vdd / 2, -1, moment)
            if not falls:
                raise BenchError(f"RD does not fall after CLR rises at {moment * 1e9:.3f} ns")
            delays.append(falls[0] - moment)
    return delays


def switching_point(path):
    """The lower 50% switching point of the skewed set and reset gates, from a DC sweep of both inputs together."""
    if not os.path.isfile(path):
        raise BenchError(f"no sweep file {path}")
    with open(path) as stream:
        names = [name.lower() for name in stream.readline().split()]
        try:
            rows = np.array([[float(word) for word in line.split()] for line in stream if line.strip()])
        except ValueError as error:
            raise BenchError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: no rows, or rows of another width than the {len(names)} names")
    data = dict(zip(names, rows.T))
    sweep, supply = column(data, "sw"), column(data, "vddg")
    if np.any(np.diff(sweep) <= 0):
        raise BenchError(f"{path}: the sweep does not rise")
    half = float(np.median(supply)) / 2
    points = []
    for gate in ("xsrdc.setb", "xsrdc.rstb"):
        falls = crossings(sweep, column(data, gate), half, -1)
        if len(falls) != 1:
            raise BenchError(f"{path}: {gate} falls through VDD/2 {len(falls)} times, not once")
        points.append(falls[0])
    return min(points)


def balance(data, vdd):
    """(plateau, bad) of one read just above the latch's balance point, cleared before it: the highest level that the
    lower StrongARM output reaches while FIRE_B is low, and whether the read is bad as in latch_reads."""
    time = data["time"]
    half = vdd / 2
    fire_b, outp, outn, rd = column(data, "fire_b"), column(data, "outp"), column(data, "outn"), column(data, "rd")
    falls = crossings(time, fire_b, half, -1)
    rises = crossings(time, fire_b, half, +1)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0] or time[-1] - rises[0] < 2 * SETTLED_LEAD:
        raise BenchError("the balance read does not fire once and reset before the run ends")
    evaluation = (time >= falls[0]) & (time < rises[0])
    plateau = float(np.max(np.minimum(outp, outn)[evaluation]))
    both = bool(np.min(column(data, "xsr.setb")) < half) and bool(np.min(column(data, "xsr.rstb")) < half)
    split = value_at(time, outp, rises[0] - DECISION_LEAD) - value_at(time, outn, rises[0] - DECISION_LEAD)
    decided = 1 if split > half else 0 if split < -half else None
    value = level(value_at(time, rd, float(time[-1]) - SETTLED_LEAD), vdd)
    return plateau, both or decided is None or value != decided


def combined(runs, vdd):
    """Figures of the plain and the centred sequence together: counts add up, worst delays and levels."""
    each = {name: judge(latch_reads(data, vdd), vdd) for name, data in runs.items()}
    figures = {}
    for key in ["reads", "bad_reads"] + [f"bad_reads_{amplitude}mv" for amplitude in AMPLITUDES_MV] + ["wrong_large", "holds"]:
        figures[key] = sum(found[key] for found in each.values())
    for name, found in each.items():
        figures[f"bad_reads_{name}"] = found["bad_reads"]
    for key in ("sa_delay_ns", "rd_delay_ns", "loser_peak_mv", "rd_glitch_mv"):
        values = [found[key] for found in each.values() if key in found]
        if values:
            figures[key] = max(values)
    figures["clr_ok"] = min(found["clr_ok"] for found in each.values())
    figures["clears_from_high"] = sum(found["clears_from_high"] for found in each.values())
    delays = [delay for data in runs.values() for delay in clear_delays(data, vdd)]
    if delays:
        figures["clr_delay_ns"] = max(delays) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="KUSL latch figures at small inputs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    def compute():
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_VDD must be set") from None
        runs = {name: load(os.path.join(args.dir, f"{stem}.dat")) for name, stem in (("plain", "latch"), ("centred", "latch_centred"))}
        centre = float(np.median(column(runs["centred"], "vos")))
        if not abs(centre) < BRACKET:
            raise BenchError(f"the balance point {centre * 1e3:.3f} mV lies at or outside the search bracket")
        figures = combined(runs, vdd)
        figures["balance_mv"] = centre * 1e3
        plateau, bad = balance(load(os.path.join(args.dir, "latch_balance.dat")), vdd)
        figures["bad_reads"] += int(bad)
        figures["bad_reads_balance"] = int(bad)
        figures["plateau_mv"] = plateau * 1e3
        figures["sr_switch_mv"] = switching_point(os.path.join(args.dir, "latch_dc.dat")) * 1e3
        figures["sr_gap_mv"] = figures["sr_switch_mv"] - figures["plateau_mv"]
        return figures

    return report("latch", compute)


if __name__ == "__main__":
    sys.exit(main())
