"""ngspice decks and runs for the model."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor


class SimulationError(Exception):
    """A simulation failed, or its output cannot be read."""


def mismatch_header(header, seed):
    """The corner header with every model section that has a mismatch twin switched to it, and the seed set.

    A section SECTION of a library file is replaced by SECTION_mismatch when that file defines one, as
    the sampled decks of sign-off do; sections without a twin (diodes, say) stay. The run fails if no
    section has a twin, so a kit without mismatch models never passes for a mismatch run.
    """
    lines, switched = [], 0
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            path, section = words[1], words[2]
            if has_section(path, section + "_mismatch"):
                line = f".lib {path} {section}_mismatch"
                switched += 1
        lines.append(line)
    if switched == 0:
        raise SimulationError("no model section of the header has a mismatch twin")
    text = "\n".join(lines) + "\n"
    if re.search(r"(?im)^\.option.*\bseed\s*=", text):
        return re.sub(r"(?im)^(\.option.*\bseed\s*=\s*)\d+", lambda found: f"{found.group(1)}{seed}", text)
    return text + f".option seed={seed}\n"


def has_section(path, section):
    """Whether a kit library file defines .lib SECTION (case-insensitive)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise SimulationError(f"cannot read the model library {path}: {error}") from None
    return re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}\s*$", text) is not None


# Read cell 6 (address 0110) among the read benches' checkerboard
JUNCTIONS = """rcell6 bl6 sl {rcell}
rcell0 bl0 sl {rp}
rcell1 bl1 sl {rap}
rcell2 bl2 sl {rap}
rcell3 bl3 sl {rp}
rcell4 bl4 sl {rap}
rcell5 bl5 sl {rp}
rcell7 bl7 sl {rap}
rcell8 bl8 sl {rap}
rcell9 bl9 sl {rp}
rcell10 bl10 sl {rp}
rcell11 bl11 sl {rap}
rcell12 bl12 sl {rp}
rcell13 bl13 sl {rap}
rcell14 bl14 sl {rap}
rcell15 bl15 sl {rp}
rref1p rt rm {rp}
rref1a rt rm {rap}
rref2p rm rb {rp}
rref2a rm rb {rap}
"""

CORE_FIXTURE = """* supply awake, bias on: the operating point is the settled precharge state
vsup vdd 0 {vdd}
vsleep sleep_drive 0 0
rsleep sleep_drive sleep {rsrc}
ibias ibias 0 {ibias}

* two reads from the settled precharge state: a lead-in at tlead, whose FIRE releases the power-up
* clear, and the measured read one clock period (cperiod) later; every pin is driven through 200 Ohm
* with 100 ps edges, as in the other read benches
vclk clk_drive 0 pulse(0 {vdd} {tlead-tedge/2} {tedge} {tedge} {cperiod/2-tedge} {cperiod})
rclk clk_drive clk {rsrc}

* address 6 (0110) and the screen pins
va2 a2_drive 0 {vdd}
va1 a1_drive 0 {vdd}
vscrap scrap_drive 0 {vdd*scrap}
vscrp scrp_drive 0 {vdd*scrp}
ra3 a3 0 {rsrc}
ra2 a2_drive a2 {rsrc}
ra1 a1_drive a1 {rsrc}
ra0 a0 0 {rsrc}
rscrap scrap_drive scr_ap {rsrc}
rscrp scrp_drive scr_p {rsrc}

xcore vdd 0 sleep ibias clk a3 a2 a1 a0 scr_ap scr_p rd vddg
+ dec ref sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 fire_b
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 sl rt rb kusl_core

* junctions as bench resistors
{junctions}
* loads outside the core: estimated wires of the source line and clock input (15 fF) and of the
* read data (5 fF), and the output register on the read data
xwsl sl 0 cparasitic c=15f
xwclk clk 0 cparasitic c=15f
xwrd rd 0 cparasitic c=5f
xreg q clk rd vddg vddg 0 sg13g2_dfrbpq_1
"""

# Map read modes to SCR_AP and SCR_P
MODES = {"normal": (0, 0), "ap_screen": (1, 0), "p_screen": (0, 1)}

# Time the reads: the lead-in read's edge, the decision after FIRE, and the run's end after the measured read.
# The model's reads follow their lead-in after 6 ns, not the specification's 10 ns clock: on the extracted core
# at tt the normal-mode flip moved by 4.9 Ohm (0.15 mV of split) against a 10 ns lead-in, and by 54 Ohm
# without a lead-in (scratch copies of the flip deck, 2026-12-24), in 0.7 of the time.
LEAD = 1e-9
LEAD_PERIOD = 6e-9
DECIDE = 2e-9
AFTER = 3.6e-9
STEP = 20e-12


def stop(period):
    """End of a run: the measured read's edge (one clock period after the lead-in's) plus AFTER."""
    if not period > 0:
        raise ValueError("the clock period must be positive")
    return LEAD + period + AFTER


def core_deck(title, header_path, netlist_path, mode, rcell, period, extra_params=""):
    """Title, corner header, cells and the bench around the core, up to the control section; CLK pulses
    with the period given from the lead-in read's edge at LEAD."""
    if mode not in MODES:
        raise ValueError(f"unknown read mode {mode}")
    if not period > 0:
        raise ValueError("the clock period must be positive")
    scrap, scrp = MODES[mode]
    return (
        f"{title}\n"
        f".include {header_path}\n"
        f".include {netlist_path}\n"
        f".param rcell={rcell:.6g} rp=4k rap=10k scrap={scrap} scrp={scrp}\n"
        f".param tlead={LEAD:.6g} cperiod={period:.6g} tedge=100p rsrc=200 {extra_params}\n\n"
        + CORE_FIXTURE.replace("{junctions}", JUNCTIONS)
    )


def measure_block(tag):
    """Control lines after a run: the measured read's clock edge (CLK's second rise), its FIRE, DEC and REF
    at FIRE and the decision, echoed.

    A measure that finds nothing keeps the sentinel set just before it (a failed meas keeps its old
    value), and every sentinel lies far outside what a node can reach, so the parser rejects it.
    """
    return f"""  meas tran vtop max v(vdd)
  let half = vtop/2
  let tclock = -1
  let tfire = -1
  let vdec = -100
  let vref = -100
  let voutp = -100
  let voutn = -100
  meas tran tclock when v(clk)=$&half rise=2
  meas tran tfire when v(fire_b)=$&half fall=1 td=$&tclock
  meas tran vdec find v(dec) at=$&tfire
  meas tran vref find v(ref) at=$&tfire
  let tdecide = tfire + {DECIDE:.6g}
  meas tran voutp find v(xcore.outp) at=$&tdecide
  meas tran voutn find v(xcore.outn) at=$&tdecide
  echo "{tag} $&rnow $&tclock $&tfire $&vdec $&vref $&voutp $&voutn"
"""


def reads_control(resistances, period):
    """Control section reading the cell at each resistance in turn, each read after its lead-in."""
    lines = [".control", "set num_threads=1", "save v(vdd) v(clk) v(fire_b) v(dec) v(ref) v(xcore.outp) v(xcore.outn)"]
    for resistance in resistances:
        lines += ["setplot const", f"let rnow = {resistance:.6g}", "alterparam rcell = $&rnow", "reset",
                  f"tran {STEP:.6g} {stop(period):.6g}", measure_block("read").rstrip("\n")]
    lines += ['echo "reads done"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisect_control(low, high, steps, period, wave=None):
    """Control section halving [low, high] for the cell resistance at which the decision flips to 1.

    Each read goes to 1 (OUTP above OUTN at the decision time) or 0; a 1 moves the upper end down, a 0
    the lower end up. The parser checks both ends were crossed, so a flip outside the range fails.
    With `wave`, a last read at the middle of the range left (the balanced read) writes that file.
    """
    final = ""
    if wave is not None:
        final = ("setplot const\nlet rnow = (low + high)/2\nalterparam rcell = $&rnow\nreset\n"
                 f"tran {STEP:.6g} {stop(period):.6g}\n" + measure_block("final")
                 + f"wrdata {wave} v(clk) v(fire_b) v(dec) v(ref) v(xcore.outp) v(xcore.outn)\n")
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(fire_b) v(dec) v(ref) v(xcore.outp) v(xcore.outn)

* Search values live in the const plot, so every new transient sees them.
setplot const
let low = {low:.6g}
let high = {high:.6g}
let step = 0
while step lt {steps}
  setplot const
  let rnow = (low + high)/2
  alterparam rcell = $&rnow
  reset
  tran {STEP:.6g} {stop(period):.6g}
{measure_block("read")}  let split = voutp - voutn
  set splitv = "$&split"
  set rv = "$&rnow"
  setplot const
  let split = $splitv
  if split gt 0
    let high = $rv
  else
    let low = $rv
  end
  let step = step + 1
end
{final}echo "reads done"
.endc
.end
"""


ERROR_PATTERNS = [
    r"(?i)^error", r"(?i)simulation interrupted", r"(?i)timestep too small",
    r"(?i)stepping failed", r"(?i)transient op", r"(?i)no such vector", r"(?i)unable to find definition",
    r"(?i)meas.*failed", r"(?i)out of interval", r"(?i)no convergence",
]


def run(deck, folder, name):
    """Write deck to folder/name.sp, run ngspice on it there, and return its output.

    Any ngspice error, a failed operating point that fell back to a transient one, a failed measure, a
    non-zero exit, or output that stops before the deck's closing echo raises SimulationError.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as stream:
        stream.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as stream:
        stream.write(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
    check_output(output, name)
    return output


def check_output(output, name):
    """Raise SimulationError on an error line, or when the deck's closing echo is missing."""
    for line in output.splitlines():
        for pattern in ERROR_PATTERNS:
            if re.search(pattern, line.strip()):
                raise SimulationError(f"{name}: {line.strip()}")
    if not re.search(r"(?m)^(reads|noise|waves) done\s*$", output):
        raise SimulationError(f"{name}: the run stopped before its last step")


def run_all(jobs, workers, names=None):
    """Run (function, arguments) jobs, at most `workers` at once; return their results in order.

    With names, each job that ends prints a progress line. The first failure stops the jobs not yet
    started and is raised once the running ones end.
    """
    ended = []

    def progress(name):
        def report(future):
            ended.append(name)
            if not future.cancelled():
                state = "failed" if future.exception() is not None else "done"
                print(f"model: {name} {state} ({len(ended)} of {len(jobs)})", flush=True)
        return report

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        if names is not None:
            for future, name in zip(futures, names):
                future.add_done_callback(progress(name))
        results, failure = [], None
        for future in futures:
            try:
                results.append(future.result())
            except Exception as error:  # noqa: BLE001  re-raised below, after the pool drains
                if failure is None:
                    failure = error
                    for other in futures:
                        other.cancel()
                results.append(None)
    if failure is not None:
        raise failure
    return results


READ_FIELDS = ("resistance", "clock", "fire", "dec", "ref", "outp", "outn")


def parse_reads(output, count=None, tag="read"):
    """The lines of a run that start with `tag` as dicts of READ_FIELDS, every value checked.

    A line with the wrong number of fields or an unreadable number, a sentinel left by a failed measure,
    FIRE before the edge or more than half a clock after it, or the wrong number of reads, raises.
    """
    reads = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 1 + len(READ_FIELDS):
            raise SimulationError(f"garbled read line: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise SimulationError(f"garbled read line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"read line with a number that is not finite: {line.strip()}")
        read = dict(zip(READ_FIELDS, values))
        if read["clock"] <= 0 or not 0 < read["fire"] - read["clock"] < 5e-9:
            raise SimulationError(f"read at {read['resistance']:.6g} Ohm lacks its clock edge or FIRE")
        if min(read["dec"], read["ref"], read["outp"], read["outn"]) < -1:
            raise SimulationError(f"read at {read['resistance']:.6g} Ohm lacks a level at FIRE or at the decision")
        read["split"] = read["dec"] - read["ref"]
        read["decision"] = read["outp"] - read["outn"]
        reads.append(read)
    if not reads:
        raise SimulationError(f"no {tag} line in the output")
    if count is not None and len(reads) != count:
        raise SimulationError(f"{len(reads)} reads in the output where {count} were run")
    return reads


def flip_point(reads, low, high):
    """Replay a bisection's reads and return (flip resistance, reads that did not decide).

    Each read must lie at the middle of the range left by the reads before it, and both the lower and
    the upper end must have moved at least once: the flip lies inside the range searched. A read whose
    outputs stand within 0.3 V of each other counts as undecided (its sign still steers the search).
    """
    undecided = 0
    for read in reads:
        middle = (low + high) / 2
        if abs(read["resistance"] - middle) > 1e-5 * abs(middle) + 1e-2:
            raise SimulationError(f"read at {read['resistance']:.6g} Ohm where the search stood at {middle:.6g}")
        if abs(read["decision"]) < 0.3:
            undecided += 1
        if read["decision"] > 0:
            high = middle
        else:
            low = middle
    ones = sum(1 for read in reads if read["decision"] > 0)
    if ones == 0 or ones == len(reads):
        raise SimulationError("the decision never changed within the search range")
    return (low + high) / 2, undecided


def stress_deck(header_path, netlist_path, probes, tclk):
    """An antiparallel (10 kOhm) and a parallel (4 kOhm) read over one whole clock cycle each.

    The operating point prints each probe's threshold ('vth NAME = value'); each read writes the
    waveforms stress_ap and stress_p (time, CLK, DEC, REF, TAIL).
    """
    deck = core_deck("KUSL model: pair stress over a read cycle", header_path, netlist_path, "normal", 10e3, tclk)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(clk) v(dec) v(ref) v(xcore.tail)", "op"]
    for name, path in probes:
        lines += [f"let vth = abs(@{path}[vth])", f'echo "vth {name} $&vth"']
    for resistance, wave in ((10e3, "stress_ap"), (4e3, "stress_p")):
        lines += ["setplot const", f"alterparam rcell = {resistance:.6g}", "reset",
                  f"tran {STEP:.6g} {LEAD + tclk + 0.5e-9:.6g}",
                  f"wrdata {wave} v(clk) v(dec) v(ref) v(xcore.tail)"]
    lines += ['echo "waves done"', ".endc", ".end"]
    return deck + "\n".join(lines) + "\n"


NOISE_FIXTURE = """* inputs held at the common mode of DEC and REF at the balanced read's FIRE, with their 8 fF wires;
* the sources sit on the inputs so that only the latch's own noise is referred to them
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
xwinp inp 0 cparasitic c=8f
xwinn inn 0 cparasitic c=8f

* fired: tail on, latch reset off; SR latch not cleared
vdd vddg 0 {vdd}
vf firesrc 0 0
rf firesrc fire_b 200
vc clrsrc 0 0
rc clrsrc clr 200

* device under test and its loads: SR latch, read-data wire (3 fF), RUN's line to the timing
* block (25 fF), the output register with its clock held through 1 kOhm
xsa inp inn fire_b outp outn vddg 0 kusl_sa
xsr outp outn clr rd run vddg 0 kusl_sr
xwrd rd 0 cparasitic c=3f
xwrun run 0 cparasitic c=25f
xff q clk rd vddg vddg 0 sg13g2_dfrbpq_1
rclk clk 0 1k
"""


def noise_deck(header_path, netlist_path, vcm, vdd):
    """The StrongARM alone at its balanced point: prints 'balance OUTP OUTN' and writes noise_spectrum."""
    return (
        "KUSL model: StrongARM noise at the decision point\n"
        f".include {header_path}\n.include {netlist_path}\n.param vcm={vcm:.6g}\n\n"
        + NOISE_FIXTURE
        + f".nodeset v(outp)={vdd / 2:.6g} v(outn)={vdd / 2:.6g}\n\n"
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\n"
        + "let outp = v(outp)\nlet outn = v(outn)\n"
        + 'echo "balance $&outp $&outn"\n'
        + "noise v(outp,outn) vinp dec 20 100 1e11\n"
        + "setplot noise1\nwrdata noise_spectrum inoise_spectrum\n"
        + 'echo "noise done"\n.endc\n.end\n'
    )


def parse_values(output, tag, count):
    """Lines 'tag NAME value' (or 'tag value value ...' with count values) as lists of floats, checked."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[-count:]]
        except ValueError:
            raise SimulationError(f"garbled {tag} line: {line.strip()}") from None
        if len(words) < count + 1 or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"garbled {tag} line: {line.strip()}")
        rows.append((words[1:-count], values))
    if not rows:
        raise SimulationError(f"no {tag} line in the output")
    return rows


def waveform(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by the names given, time first."""
    if not os.path.isfile(path):
        raise SimulationError(f"no waveform file {path}")
    with open(path) as stream:
        header = [word.lower() for word in stream.readline().split()]
        try:
            rows = [[float(word) for word in line.split()] for line in stream if line.strip()]
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable number ({error})") from None
    if not header or header[0] not in ("time", "frequency"):
        raise SimulationError(f"{path}: the first line does not name the columns")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise SimulationError(f"{path}: rows and names differ in count")
    columns = list(zip(*rows))
    found = {}
    for name in names:
        if name.lower() not in header:
            raise SimulationError(f"{path}: no column {name}")
        values = columns[header.index(name.lower())]
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}: column {name} is not finite")
        found[name] = values
    return found
