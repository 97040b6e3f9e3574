"""Crossing-corner results page."""

import csv
import datetime
import math
import os
import re
import sys

COMMAND = "signoff run benches/crossings.toml --only spec"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
LOGS = ("run.log", "post.log")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|fail|abort|timestep too small", re.IGNORECASE)
WARNING = re.compile(r"^warning\b", re.IGNORECASE)
BOUND = re.compile(r"^at (least|most) (\S+)$")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")
NOT_RUN = re.compile(r"note: not run, as no row uses them: (.+)$")
CONDITIONS = re.compile(r"^\*\s*run at (.+)$")


class InputError(Exception):
    """A missing or garbled input, so no page can be written."""


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None


def shown(value):
    return f"{value:.4g}" if math.isfinite(value) else str(value)


# Read signoff's values and table

def read_values(path):
    """[(row, corner, value, unit, netlist)] from signoff's spec/values.csv, in its order."""
    if not os.path.isfile(path):
        raise InputError(f"no values file {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    found, seen = [], set()
    for count, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise InputError(f"{path}, line {count}: garbled: {','.join(fields)}")
        row, corner, value, unit, netlist = fields
        if (row, corner) in seen:
            raise InputError(f"{path}, line {count}: {row} at {corner} is given twice")
        seen.add((row, corner))
        found.append((row, corner, number(value, f"{path}, line {count}"), unit, netlist))
    if not found:
        raise InputError(f"{path}: no values")
    return found


def limits(text, where):
    """(least, greatest) allowed from signoff's limit words, such as 'at least -5, at most 5'."""
    least, greatest = -math.inf, math.inf
    parts = [part.strip() for part in text.split(",")]
    for part in parts:
        match = BOUND.match(part)
        if not match:
            raise InputError(f"{where}: unreadable limit '{text}'")
        if match[1] == "least":
            least = number(match[2], where)
        else:
            greatest = number(match[2], where)
    return least, greatest


def read_table(path):
    """{row: (limit words, least, greatest, status)} from signoff's spec/table.md."""
    if not os.path.isfile(path):
        raise InputError(f"no table {path}")
    with open(path) as stream:
        lines = [line.strip() for line in stream if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) != {"-"}:
        raise InputError(f"{path}: the table does not start with the columns {', '.join(TABLE_HEADER)}")
    rows = {}
    for count, (line, row) in enumerate(zip(lines[2:], cells[2:]), start=3):
        if not line.startswith("|") or not line.endswith("|") or len(row) != len(TABLE_HEADER):
            raise InputError(f"{path}, line {count}: garbled: {line}")
        name, limit, status = row[0], row[1], row[7]
        if not status:
            raise InputError(f"{path}, line {count}: no status")
        rows[name] = (limit, *limits(limit, f"{path}, line {count}"), status)
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


# Read signoff's log

def read_log(path):
    """(verdict line, benches not run, lines that report a failure) of signoff's own log."""
    if not os.path.isfile(path):
        raise InputError(f"no log {path}")
    with open(path, errors="replace") as stream:
        lines = [line.rstrip() for line in stream]
    verdicts = [line for line in lines if VERDICT.match(line)]
    if not verdicts:
        raise InputError(f"{path}: no SIGNOFF verdict, so the run did not finish")
    not_run = []
    for line in lines:
        match = NOT_RUN.search(line)
        if match:
            not_run += [name.strip() for name in match[1].split(",")]
    failing = [line.strip() for line in lines
               if re.match(r"^\s*(FAIL|ERROR)\b", line) or (TROUBLE.search(line) and not VERDICT.match(line))]
    return verdicts[-1], not_run, failing


# Read the bench runs

def read_run(folder):
    """({figure: [values]}, [trouble], [warning], conditions) of one bench run at one corner."""
    figures, troubles, warnings, conditions = {}, [], [], None
    if not os.path.isfile(os.path.join(folder, "run.log")):
        troubles.append("no run.log, so the simulation never ran")
    if os.path.isfile(os.path.join(folder, "post.log.cmd")) and not os.path.isfile(os.path.join(folder, "post.log")):
        troubles.append("no post.log, so the post script never ran")
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as stream:
            for line in stream:
                line = " ".join(line.split())
                match = FIGURE.match(line)
                if match:
                    try:
                        value = float(match[2])
                    except ValueError:
                        troubles.append(f"{log}: unreadable figure: {line}")
                        continue
                    if not math.isfinite(value):
                        troubles.append(f"{log}: {line}")
                    figures.setdefault(match[1], []).append(value)
                elif TROUBLE.search(line):
                    troubles.append(f"{log}: {line}")
                elif WARNING.search(line):
                    warnings.append(f"{log}: {line}")
    if not figures:
        troubles.append("printed no figure")
    deck = os.path.join(folder, "run.sp")
    if os.path.isfile(deck):
        with open(deck, errors="replace") as stream:
            match = CONDITIONS.match(stream.readline().strip())
            conditions = match[1] if match else None
    return figures, troubles, warnings, conditions


def read_runs(spec):
    """{bench: {corner: run}} of every run folder spec/BENCH/CORNER."""
    runs = {}
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        corners = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
        if not corners:
            raise InputError(f"{folder}: no run folders")
        runs[bench] = {corner: read_run(os.path.join(folder, corner)) for corner in corners}
    if not runs:
        raise InputError(f"{spec}: no bench folders")
    return runs


def spread(values):
    """A figure's cell: its value, or its range when the bench printed it more than once."""
    if min(values) == max(values):
        return shown(values[0]) + (f" ({len(values)}x)" if len(values) > 1 else "")
    return f"{shown(min(values))} to {shown(max(values))} ({len(values)}x)"


def counted(lines):
    """Each distinct line once, with its count when it repeats."""
    counts = {}
    for line in lines:
        counts[line] = counts.get(line, 0) + 1
    return [line + (f" ({count}x)" if count > 1 else "") for line, count in counts.items()]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


# Write the page

def page(values_path, log_path):
    spec = os.path.dirname(os.path.abspath(values_path))
    values = read_values(values_path)
    rows = read_table(os.path.join(spec, "table.md"))
    verdict, not_run, log_failures = read_log(log_path)
    runs = read_runs(spec)
    date = datetime.datetime.fromtimestamp(os.path.getmtime(values_path), datetime.timezone.utc).date()

    # order corners as signoff ran them
    corners = list(dict.fromkeys(corner for _, corner, *_ in values))
    for bench in runs.values():
        corners += [corner for corner in bench if corner not in corners]
    conditions = {}
    for bench in runs.values():
        for corner, (_, _, _, words) in bench.items():
            conditions.setdefault(corner, words)

    # judge every row at every corner
    names = list(dict.fromkeys(row for row, *_ in values))
    unknown = [name for name in names if name not in rows]
    if unknown:
        raise InputError(f"table.md has no row {', '.join(unknown)}, which values.csv holds")
    by_row = {(row, corner): (value, unit) for row, corner, value, unit, _ in values}
    failures, row_lines = [], []
    for name in list(rows):
        limit, least, greatest, status = rows[name]
        cells, missed, unit = [], [], ""
        for corner in corners:
            if (name, corner) not in by_row:
                cells.append("none")
                missed.append(corner)
                failures.append(f"Row {name} has no value at {corner}.")
                continue
            value, unit = by_row[(name, corner)]
            met = math.isfinite(value) and least <= value <= greatest
            cells.append(shown(value) if met else f"**{shown(value)} missed**")
            if not met:
                missed.append(corner)
                amount = f"{shown(value)} {unit}".strip()
                failures.append(f"Row {name} is missed at {corner}: {amount}, limit {limit}.")
        if status.startswith("met") == bool(missed):
            raise InputError(f"table.md says '{status}' for {name}, but its values are "
                             + (f"missed at {', '.join(missed)}" if missed else "met at every corner"))
        row_lines.append([name, limit, unit, *cells, "met" if not missed else "missed"])

    # gather troubles and warnings
    warnings = []
    for bench, by_corner in runs.items():
        for corner, (_, troubles, cautions, _) in by_corner.items():
            failures += [f"{bench} at {corner}: {trouble}" for trouble in counted(troubles)]
            warnings += [f"{bench} at {corner}: {caution}" for caution in counted(cautions)]
    failures += [f"signoff did not run the {bench} bench, as no row uses it, so it has no figures here."
                 for bench in not_run]
    failures += [f"signoff log: {line}" for line in log_failures]

    netlists = sorted({netlist for *_, netlist in values})
    netlist_words = ("the schematic netlists with estimated wire loads" if netlists == ["schematic"]
                     else "the netlists " + ", ".join(netlists))
    lines = [
        "# Crossing corners",
        "",
        f"These figures come from `{COMMAND}` (`make crossings`), run outside CI on {date.isoformat()} "
        f"on {netlist_words}. The crossing corners join the ends of the specification's ranges that the "
        f"locked corners keep apart, and each row restates a locked limit. signoff's verdict was `{verdict}`.",
        "",
        *table(["corner", "conditions"], [[corner, conditions.get(corner) or "not recorded"] for corner in corners]),
        "",
        "## Rows",
        "",
        "A value outside its limit is marked missed.",
        "",
        *table(["row", "limit", "unit", *corners, "status"], row_lines),
        "",
        "## Bench figures",
        "",
        "Every figure that a bench printed as `name = number`, from its ngspice log and its post script. "
        "A figure printed more than once shows its range and count.",
    ]
    for bench, by_corner in runs.items():
        figure_names = list(dict.fromkeys(name for figures, *_ in by_corner.values() for name in figures))
        figure_rows = [[name, *(spread(by_corner[corner][0][name]) if corner in by_corner and name in by_corner[corner][0]
                                else "none" for corner in corners)] for name in figure_names]
        lines += ["", f"### {bench}", "", *table(["figure", *corners], figure_rows)]
    lines += ["", "## Failures", ""]
    if failures:
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("No run failed or printed an error, and every row was met at every corner.")
    if warnings:
        lines += ["", "The runs also printed these warnings:", ""]
        lines += [f"- {warning}" for warning in warnings]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: crossings.py SPEC/values.csv SIGNOFF_LOG > doc/crossings.md", file=sys.stderr)
        return 2
    print(f"crossings: reading {argv[1]} and {argv[2]}", file=sys.stderr)
    try:
        text = page(argv[1], argv[2])
    except (InputError, OSError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    print("crossings: page written", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
