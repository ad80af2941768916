"""Linear model of the integer-N charge-pump loop with its passive second-order filter.

Phases are in radians at the oscillator's output, the pump gain is Icp/2π (A/rad), and the
oscillator gain Kvco is given in Hz/V, so that its phase gain is 2π·Kvco/s (rad/s/V).
"""

import math

import numpy as np

FREF = 50e6
GRID = np.logspace(3, 10, 3501)


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return value


def filter_impedance(s, r, c1, c2):
    """Z(s) of R in series with C1, with C2 across both."""
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))


def open_loop(f, icp, r, c1, c2, kvco_hz_per_v, n):
    """G(f) = (Icp/2π)·Z(s)·(2π·Kvco/s)/N."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp / (2 * np.pi) * filter_impedance(s, r, c1, c2) * 2 * np.pi * kvco_hz_per_v / s / n


def closed_loop(f, *loop):
    """H(f) = G/(1 + G), the output phase over N times the reference phase."""
    gain = open_loop(f, *loop)
    return gain / (1 + gain)


def error_transfer(f, *loop):
    """1/(1 + G), the output phase over the free-running oscillator's phase."""
    return 1 / (1 + open_loop(f, *loop))


def _crossing(function, level, low, high):
    """f in [low, high] where |function(f)| falls through level, by bisection in log f."""
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(*loop):
    """Unity-gain frequency of G, which falls monotonically for this loop."""
    magnitude = np.abs(open_loop(GRID, *loop))
    below = np.nonzero(magnitude < 1)[0]
    if not below.size or below[0] == 0:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and 10 GHz")
    index = below[0]
    return _crossing(lambda f: open_loop(f, *loop), 1.0, GRID[index - 1], GRID[index])


def bandwidth(*loop):
    """Highest frequency at which |H| falls through 1/√2."""
    magnitude = np.abs(closed_loop(GRID, *loop))
    above = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if not above.size or above[-1] == GRID.size - 1:
        raise ValueError("the closed loop does not fall to -3 dB below 10 GHz")
    index = above[-1]
    return _crossing(lambda f: closed_loop(f, *loop), 1 / math.sqrt(2), GRID[index], GRID[index + 1])


def peaking_db(*loop):
    return float(20 * np.log10(np.max(np.abs(closed_loop(GRID, *loop)))))


def phase_margin_deg(*loop):
    return float(180 + np.degrees(np.angle(open_loop(crossover(*loop), *loop))))


def loop_figures(icp, r, c1, c2, kvco_hz_per_v, n, fref=FREF):
    """Crossover, bandwidth, peaking and phase margin of one operating point."""
    loop = (_positive("icp", icp), _positive("r", r), _positive("c1", c1), _positive("c2", c2),
            _positive("kvco_hz_per_v", kvco_hz_per_v), _positive("n", n))
    icp, r, c1, c2, kvco_hz_per_v, n = loop
    fref = _positive("fref", fref)
    series = c1 * c2 / (c1 + c2)
    return {
        "icp": icp, "r": r, "c1": c1, "c2": c2, "kvco_hz_per_v": kvco_hz_per_v, "n": n, "fref": fref,
        "crossover_mhz": crossover(*loop) / 1e6,
        "bandwidth_mhz": bandwidth(*loop) / 1e6,
        "peaking_db": peaking_db(*loop),
        "phase_margin_deg": phase_margin_deg(*loop),
        "zero_khz": 1 / (2 * math.pi * r * c1) / 1e3,
        "pole_mhz": 1 / (2 * math.pi * r * series) / 1e6,
    }


def spread(icp, r, c1, c2, kvcos, ratios, fref=FREF):
    """Least and greatest bandwidth and the worst peaking over every band's Kvco and every N."""
    kvcos, ratios = list(kvcos), list(ratios)
    if not kvcos or not ratios:
        raise ValueError("spread needs at least one Kvco and one ratio")
    cases = [loop_figures(icp, r, c1, c2, kvco, n, fref) for kvco in kvcos for n in ratios]
    narrow = min(cases, key=lambda case: case["bandwidth_mhz"])
    wide = max(cases, key=lambda case: case["bandwidth_mhz"])
    peaked = max(cases, key=lambda case: case["peaking_db"])
    return {
        "bandwidth_min_mhz": narrow["bandwidth_mhz"],
        "bandwidth_max_mhz": wide["bandwidth_mhz"],
        "peaking_db": peaked["peaking_db"],
        "phase_margin_min_deg": min(case["phase_margin_deg"] for case in cases),
        "narrowest": narrow,
        "widest": wide,
        "most_peaked": peaked,
    }
