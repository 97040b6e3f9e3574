"""Model bench: block runs on the core, then the read-error model built on them."""

import math
import os

import numpy as np

from model import failure, law, nbti, noise, spice

R_REFERENCE = 2 * 4e3 * 10e3 / 14e3
FIT_CELLS = (4470.0, 5000.0, R_REFERENCE - 200, R_REFERENCE, R_REFERENCE + 200, 7000.0, 8400.0)
CHECK_CELLS = (4000.0, 10000.0)
SEARCH = {"normal": (4000.0, 10000.0), "ap_screen": (6000.0, 14000.0), "p_screen": (3000.0, 7000.0)}
STEPS = 9
SEEDS = tuple(range(1, 31))
DRAW_SEED = 1
DRAWS = 400_000

# Bound good and weak cells by the specification's screen cases
AP_GOOD, AP_WEAK = 10e3, 7e3
P_GOOD, P_WEAK = 4e3, 5e3


class BenchError(Exception):
    """A figure of the model cannot be had."""


class Context:
    """Where the runs go and what they simulate, from sign-off's environment."""

    def __init__(self, environment):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TCLK")
                   if not environment.get(name)]
        if missing:
            raise BenchError("not run by sign-off: " + ", ".join(missing) + " unset")
        self.folder = environment["SIGNOFF_DIR"]
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.tclk = float(environment["SIGNOFF_TCLK"])
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError(f"no file {path}")

    def write(self, name, text):
        """Write a file of this run's folder and return its path."""
        path = os.path.join(self.folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def read(self, path):
        with open(path) as stream:
            return stream.read()


def reads_job(context, name, cells):
    """Reads of the nominal core at the cell resistances given."""
    deck = spice.core_deck(f"KUSL model: reads {name}", context.header, context.netlist, "normal", cells[0],
                           spice.LEAD_PERIOD)
    output = spice.run(deck + spice.reads_control(cells, spice.LEAD_PERIOD), context.folder, name)
    reads = spice.parse_reads(output, len(cells))
    for read, cell in zip(reads, cells):
        if abs(read["resistance"] - cell) > 1e-3 * cell:
            raise spice.SimulationError(f"{name}: read at {read['resistance']:.6g} Ohm where {cell:.6g} was asked")
    return reads


def flip_job(context, name, mode, header, netlist, wave=False):
    """The cell resistance at which the decision flips in `mode`, by halving SEARCH[mode] STEPS times."""
    low, high = SEARCH[mode]
    deck = spice.core_deck(f"KUSL model: flip point {name}", header, netlist, mode, (low + high) / 2, spice.LEAD_PERIOD)
    control = spice.bisect_control(low, high, STEPS, spice.LEAD_PERIOD, wave=name + "_balanced" if wave else None)
    output = spice.run(deck + control, context.folder, name)
    reads = spice.parse_reads(output, STEPS)
    flip, undecided = spice.flip_point(reads, low, high)
    found = {"flip": flip, "undecided": undecided, "reads": reads}
    if wave:
        final = spice.parse_reads(output, 1, tag="final")[0]
        if abs(final["resistance"] - flip) > 1e-5 * flip + 1e-2:
            raise spice.SimulationError(f"{name}: the balanced read is not at the flip point")
        found["final"] = final
        found["wave"] = os.path.join(context.folder, name + "_balanced")
    return found


def stress_job(context, probes):
    """Threshold of each probed pair device and the waveforms of one AP and one P read cycle."""
    deck = spice.stress_deck(context.header, context.netlist, probes, context.tclk)
    output = spice.run(deck, context.folder, "stress")
    thresholds = {names[0]: values[0] for names, values in spice.parse_values(output, "vth", 1)}
    if set(thresholds) != {name for name, _ in probes}:
        raise spice.SimulationError("stress: a pair device's threshold is missing")
    columns = ("v(clk)", "v(dec)", "v(ref)", "v(xcore.tail)")
    waves = {bit: spice.waveform(os.path.join(context.folder, name), ("time",) + columns)
             for bit, name in ((1, "stress_ap"), (0, "stress_p"))}
    return {"thresholds": thresholds, "waves": waves}


def noise_job(context, vcm):
    """Input-referred density of the StrongARM at its balanced point, and that point's output level."""
    output = spice.run(spice.noise_deck(context.header, context.netlist, vcm, context.vdd), context.folder, "noise")
    (_, (outp, outn)), = spice.parse_values(output, "balance", 2)
    if abs(outp - outn) > 1e-3 or not 0 < outp < context.vdd:
        raise spice.SimulationError(f"noise: the StrongARM is not balanced at its operating point ({outp:.4g}, {outn:.4g} V)")
    spectrum = spice.waveform(os.path.join(context.folder, "noise_spectrum"), ("frequency", "inoise_spectrum"))
    return {"frequency": spectrum["frequency"], "density": spectrum["inoise_spectrum"], "level": (outp + outn) / 2}


def simulate(context, drifts, workers):
    """All block runs, at most `workers` at once; returns their results by name.

    Every parameter of the model comes from the runs made here, on the netlist that sign-off hands over
    ($SIGNOFF_NETLIST) at its corner ($SIGNOFF_HEADER):

    - the converter's law at FIRE (model.law), fitted on reads of the core with the cell at 4.47, 5, 7
      and 8.4 kOhm and 5.71 kOhm +-200 Ohm; reads at 4 and 10 kOhm, which the fit never sees, are the
      transistor margins that the law's margins are held to;
    - the decision threshold, referred to V(DEC) - V(REF) at FIRE: the cell resistance at which the
      decision flips, found by halving a range of resistance, taken through the nominal law. Over 30
      fixed-seed mismatch samples this gives the offset's mean and sigma (converter and StrongARM); on
      the nominal netlist in each screen mode, the screen references the law needs;
    - the latch noise, an estimate from .noise (model.noise);
    - the stress that the cross-coupled pair sees over a read cycle, and the threshold shift that a
      raised threshold of the DEC-side pair device causes (model.nbti).

    The failure rates (model.failure) follow over the MTJ spread, with a fixed seed.
    """
    text = context.read(context.netlist)
    lines = nbti.joined(text)
    aged_side = nbti.pair_devices(lines, "REF", "DEC")
    twin_side = nbti.pair_devices(lines, "DEC", "REF")
    if not aged_side or not twin_side:
        raise BenchError("the netlist has no cross-coupled pair to probe")
    probes = [("dec", nbti.probe_path(text, aged_side[0][1], aged_side[0][2])),
              ("ref", nbti.probe_path(text, twin_side[0][1], twin_side[0][2]))]

    jobs, names = [], []

    def add(name, function, *arguments):
        names.append(name)
        jobs.append((function, (context,) + arguments))

    # Queue the slowest runs first
    for seed in SEEDS:
        header = context.write(f"header_seed{seed}.spice", spice.mismatch_header(context.read(context.header), seed))
        add(f"sample{seed}", flip_job, f"sample{seed}", "normal", header, context.netlist)
    for drift in drifts:
        aged, width, twin = nbti.age(text, drift * 1e-3)
        netlist = context.write(f"netlist_drift{drift:g}mV.spice", aged)
        add(f"drift{drift:g}", flip_job, f"drift{drift:g}mV", "normal", context.header, netlist)
    add("flip", flip_job, "flip", "normal", context.header, context.netlist, True)
    for mode in ("ap_screen", "p_screen"):
        add(mode, flip_job, mode, mode, context.header, context.netlist)
    add("stress", stress_job, probes)
    cells = FIT_CELLS + CHECK_CELLS
    for part in range(3):
        add(f"law{part}", reads_job, f"law{part}", cells[part::3])

    print(f"model: {len(jobs)} ngspice runs, {workers} at a time, in {context.folder}", flush=True)
    results = dict(zip(names, spice.run_all(jobs, workers, names)))

    # Run the noise at the balanced read's common mode
    final = results["flip"]["final"]
    results["noise"] = noise_job(context, (final["dec"] + final["ref"]) / 2)
    _, width, twin = nbti.age(text, 0.0)
    results["pair"] = {"aged_width": width, "twin_width": twin}
    return results


def figures(results, context, drifts):
    """The model's figures, in print order, from the runs' results."""
    found = {}
    reads = [read for part in range(3) for read in results[f"law{part}"]]
    by_cell = {round(read["resistance"], 1): read for read in reads}

    def read_at(cell):
        return by_cell[round(cell, 1)]

    # Fit the law at FIRE
    fire = np.array([read["fire"] - read["clock"] for read in reads])
    fit_cells = np.array(FIT_CELLS)
    fit_splits = np.array([read_at(cell)["split"] for cell in FIT_CELLS])
    parameters, rms = law.fit(fit_cells, fit_splits, R_REFERENCE)
    gain, a, offset = parameters
    found["fire_ns"] = 1e9 * float(np.mean(fire))
    found["fire_spread_ps"] = 1e12 * float(np.ptp(fire))
    found["law_gain_ua"] = 1e6 * gain
    found["law_fire_kohm"] = 1e-3 * a
    found["law_capacitance_ff"] = 1e15 * float(np.mean(fire)) / a
    found["law_offset_mv"] = 1e3 * offset
    found["law_fit_rms_mv"] = rms

    # Compare margins at 4 and 10 kOhm
    transistor_p = -read_at(4000.0)["split"]
    transistor_ap = read_at(10000.0)["split"]
    if transistor_p <= 0 or transistor_ap <= 0:
        raise BenchError(f"a transistor read of nominal junctions is wrong at FIRE ({1e3 * transistor_p:.4g}, "
                         f"{1e3 * transistor_ap:.4g} mV), so no margin can be compared")
    model_p = -float(law.split(parameters, 4000.0, R_REFERENCE))
    model_ap = float(law.split(parameters, 10000.0, R_REFERENCE))
    slope, intercept = law.line(fit_cells, fit_splits, R_REFERENCE)
    linear_p = -(intercept + slope * (4000.0 - R_REFERENCE))
    linear_ap = intercept + slope * (10000.0 - R_REFERENCE)
    found["margin_p_transistor_mv"] = 1e3 * transistor_p
    found["margin_ap_transistor_mv"] = 1e3 * transistor_ap
    found["margin_transistor_mv"] = 1e3 * min(transistor_p, transistor_ap)
    found["margin_p_model_mv"] = 1e3 * model_p
    found["margin_ap_model_mv"] = 1e3 * model_ap
    found["margin_model_mv"] = 1e3 * min(model_p, model_ap)
    found["margin_p_error_pct"] = 100 * abs(model_p - transistor_p) / transistor_p
    found["margin_ap_error_pct"] = 100 * abs(model_ap - transistor_ap) / transistor_ap
    found["margin_error_pct"] = worst_error((model_p, transistor_p), (model_ap, transistor_ap))
    found["linear_law_error_pct"] = worst_error((linear_p, transistor_p), (linear_ap, transistor_ap))

    # Refer thresholds through the nominal law
    nominal = results["flip"]
    threshold = float(law.split(parameters, nominal["flip"], R_REFERENCE))
    found["flip_ohm"] = nominal["flip"]
    found["threshold_mv"] = 1e3 * threshold
    found["threshold_read_mv"] = 1e3 * nominal["final"]["split"]
    samples = [results[f"sample{seed}"] for seed in SEEDS]
    offsets = np.array([float(law.split(parameters, sample["flip"], R_REFERENCE)) for sample in samples])
    offset_mean = float(np.mean(offsets))
    offset_sigma = float(np.std(offsets, ddof=1))
    found["offset_samples"] = len(offsets)
    found["offset_mean_mv"] = 1e3 * offset_mean
    found["offset_sigma_mv"] = 1e3 * offset_sigma
    found["undecided_reads"] = sum(result["undecided"] for result in [nominal] + samples)

    # Estimate the latch noise
    wave = spice.waveform(nominal["wave"], ("time", "v(fire_b)", "v(xcore.outp)", "v(xcore.outn)"))
    measured = [index for index, moment in enumerate(wave["time"]) if moment >= nominal["final"]["clock"]]
    if len(measured) < 2:
        raise BenchError("the balanced read's waveform ends before its measured read")
    spectrum = results["noise"]
    integration = noise.integration_time(*([wave[name][index] for index in measured]
                                           for name in ("time", "v(fire_b)", "v(xcore.outp)", "v(xcore.outn)")),
                                         noise.SETTLED * spectrum["level"], context.vdd)
    bandwidth = 1 / (2 * integration)
    noise_sigma = noise.integrated(spectrum["frequency"], spectrum["density"], noise.LOW_FREQUENCY, bandwidth)
    found["noise_integration_ps"] = 1e12 * integration
    found["noise_bandwidth_ghz"] = 1e-9 * bandwidth
    found["noise_estimate_mv"] = 1e3 * noise_sigma
    sigma = math.hypot(offset_sigma, noise_sigma)

    # Integrate failures over the spread
    draws = failure.draw(DRAW_SEED, DRAWS)
    split_p = law.split(parameters, draws["cell_p"], draws["reference"])
    split_ap = law.split(parameters, draws["cell_ap"], draws["reference"])
    rate, rate_p, rate_ap = failure.rates(split_p, split_ap, offset_mean, sigma)
    ideal, ideal_p, ideal_ap = failure.rates(split_p, split_ap, 0.0, 0.0)
    found["fail_rate_pct"] = 100 * rate
    found["fail_rate_p_pct"] = 100 * rate_p
    found["fail_rate_ap_pct"] = 100 * rate_ap
    found["fail_rate_ideal_pct"] = 100 * ideal
    found["fail_rate_ideal_p_pct"] = 100 * ideal_p
    found["fail_rate_ideal_ap_pct"] = 100 * ideal_ap

    # Place the flip elsewhere: at R_ref, and at 1.1 R_ref, with the same offset spread and noise; the
    # samples' mean keeps its distance from the nominal threshold, so the three rates compare alike
    found["flip_ratio"] = nominal["flip"] / R_REFERENCE
    for label, ratio in (("rref", 1.0), ("1p1rref", 1.1)):
        placed = float(law.split(parameters, ratio * R_REFERENCE, R_REFERENCE)) + offset_mean - threshold
        found[f"fail_rate_flip_{label}_pct"] = 100 * failure.rates(split_p, split_ap, placed, sigma)[0]

    # Derive each screen's reference
    series = law.reference_for_split(parameters, threshold, results["ap_screen"]["flip"]) - R_REFERENCE
    shunted = law.reference_for_split(parameters, threshold, results["p_screen"]["flip"])
    if series <= 0 or not 0 < shunted < R_REFERENCE:
        raise BenchError("a screen mode does not move the reference the way it must")
    parallel = 1 / (1 / shunted - 1 / R_REFERENCE)
    found["screen_ap_flip_ohm"] = results["ap_screen"]["flip"]
    found["screen_p_flip_ohm"] = results["p_screen"]["flip"]
    found["screen_ap_series_ohm"] = series
    found["screen_p_parallel_ohm"] = parallel
    ap_reference = draws["reference"] + series
    p_reference = 1 / (1 / draws["reference"] + 1 / parallel)
    ap_split = law.split(parameters, draws["cell_ap"], ap_reference)
    p_split = law.split(parameters, draws["cell_p"], p_reference)
    ap_flagged, ap_passed = failure.screen_rates(ap_split, draws["cell_ap"], 1, AP_GOOD, AP_WEAK, offset_mean, sigma)
    p_flagged, p_passed = failure.screen_rates(p_split, draws["cell_p"], 0, P_GOOD, P_WEAK, offset_mean, sigma)
    found["screen_ap_good_flagged_pct"] = 100 * ap_flagged
    found["screen_ap_weak_passed_pct"] = 100 * ap_passed
    found["screen_p_good_flagged_pct"] = 100 * p_flagged
    found["screen_p_weak_passed_pct"] = 100 * p_passed

    # Measure the pair's stress
    stress = results["stress"]
    found["nbti_pair_width_um"] = 1e6 * results["pair"]["aged_width"]
    found["nbti_twin_width_um"] = 1e6 * results["pair"]["twin_width"]
    for side, gate in (("dec", "v(ref)"), ("ref", "v(dec)")):
        threshold_side = stress["thresholds"][side]
        found[f"nbti_vth_{side}_mv"] = 1e3 * threshold_side
        for bit, label in ((1, "ap"), (0, "p")):
            wave_bit = stress["waves"][bit]
            start = spice.LEAD - 0.05e-9
            duty, held, _ = nbti.stress(wave_bit["time"], wave_bit["v(xcore.tail)"], wave_bit[gate],
                                        threshold_side, start, context.tclk)
            found[f"nbti_duty_{side}_{label}_pct"] = 100 * duty
            found[f"nbti_vsg_{side}_{label}_mv"] = 1e3 * held

    # Shift the threshold by each drift
    curve = []
    for drift in drifts:
        moved = float(law.split(parameters, results[f"drift{drift:g}"]["flip"], R_REFERENCE)) - threshold
        aged_rate, _, aged_ap = failure.rates(split_p, split_ap, offset_mean + moved, sigma)
        found[f"nbti_shift_{drift:g}mv_mv"] = 1e3 * moved
        found[f"nbti_fail_rate_{drift:g}mv_pct"] = 100 * aged_rate
        curve.append((drift, 100 * aged_rate, 100 * aged_ap))

    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
    return found, {"parameters": parameters, "reads": reads, "curve": [(0.0, 100 * rate, 100 * rate_ap)] + curve,
                   "offset_mean": offset_mean, "sigma": sigma}


def worst_error(*pairs):
    """The worse |model - transistor| / transistor, in percent, of (model, transistor) pairs."""
    if not pairs:
        raise ValueError("no margin to compare")
    errors = []
    for model_value, transistor in pairs:
        if not transistor > 0:
            raise ValueError("a transistor margin must be positive")
        errors.append(100 * abs(model_value - transistor) / transistor)
    return max(errors)


def ten_year_drift(found, constants, years=10, temperature=358.15):
    """Upper bounds of both pair devices' shifts after `years` at `temperature` K when every read is a 1.

    Each device's duty and stress V_sg come from the antiparallel read cycle at this corner; the
    difference of the two shifts is the asymmetric drift that the drift sweep applies to one device.
    """
    shifts = {}
    for side in ("dec", "ref"):
        shifts[side] = nbti.lifetime_shift(constants, 1e-3 * found[f"nbti_vsg_{side}_ap_mv"],
                                           1e-2 * found[f"nbti_duty_{side}_ap_pct"], temperature, years)
    return {"nbti_ten_year_dec_mv": 1e3 * shifts["dec"], "nbti_ten_year_ref_mv": 1e3 * shifts["ref"],
            "nbti_ten_year_asymmetry_mv": 1e3 * (shifts["dec"] - shifts["ref"])}
