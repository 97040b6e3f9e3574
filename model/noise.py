"""StrongARM noise at the decision point, an estimate from .noise."""

import numpy as np
from scipy.integrate import trapezoid

LOW_FREQUENCY = 1e3
SETTLED = 0.9


def integrated(frequency, density, low, high):
    """sqrt of the integral of density^2 over [low, high], trapezoidal on the points given (V rms).

    ngspice has no periodic noise analysis and its devices are silent in transient, so the latch's
    noise is estimated from .noise at the decision point: the StrongARM alone (drawn and extracted on
    its own), fired (tail on), both inputs at the common mode that DEC and REF have at FIRE when the read
    is balanced on its flip point, and the outputs at their balanced (metastable) level, the point that
    parts the two decisions. With S_in(f) the input-referred density there, the read's noise is

        sigma_n^2 = integral of S_in(f)^2 df from f_low to f_n,   f_n = 1 / (2 T_int),

    the noise bandwidth of an integration over T_int, the time from FIRE_B's fall to the outputs' common mode
    reaching 90 % of that balanced level in the balanced read (the cell on the flip point): the outputs
    then sit on their plateau and regeneration, not integration, moves them on. f_low = 1 kHz (a
    millisecond of reads): slower flicker noise acts as a drift of the offset, which the model does
    not carry. The input pair is in triode at the balanced point, so the referred density, and the
    estimate, err high.

    The points must rise in frequency and cover [low, high]; the density is interpolated in log-log
    at both ends.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("a noise point is not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must rise and densities be positive")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError("the band lies outside the frequencies simulated")
    inside = (frequency > low) & (frequency < high)
    ends = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(density)))
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[ends[0]], density[inside], [ends[1]]])
    return float(np.sqrt(trapezoid(values ** 2, points)))


def integration_time(time, fire_b, outp, outn, level, vdd):
    """T_int: from FIRE_B's fall through vdd/2 to the outputs' mean first reaching `level` after it (s)."""
    time = np.asarray(time, dtype=float)
    fire_at = crossing(time, vdd - np.asarray(fire_b, dtype=float), vdd / 2, 0.0)
    middle = (np.asarray(outp, dtype=float) + np.asarray(outn, dtype=float)) / 2
    return crossing(time, middle, level, fire_at) - fire_at


def crossing(time, signal, level, after):
    """Time of signal's first rise through level after `after`, interpolated; ValueError if none."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if signal[index - 1] < level <= signal[index]:
            share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise ValueError(f"no rise through {level:.4g} after {after:.4g} s")
