"""Measurements over sampled waveforms, as ngspice writes them (times in s, values in V)."""

import math

import numpy as np


def _samples(values, name, least=2):
    if values is None or isinstance(values, (str, bytes)):
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} points, fewer than {least}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _number(value, name):
    if isinstance(value, (str, bytes)) or value is None:
        raise ValueError(f"{name} is missing or not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _waveform(time, value):
    time = _samples(time, "time")
    value = _samples(value, "value")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points and value {value.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _edges(edges, name):
    edges = _samples(edges, name, least=0)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def crossings(time, value, level, rising=True, hysteresis=0.0):
    """Interpolated times at which value crosses level in one direction.

    With a hysteresis, a crossing counts only once the signal has been at least
    that far on the other side of the level since the last counted one.
    """
    time, value = _waveform(time, value)
    level = _number(level, "level")
    hysteresis = abs(_number(hysteresis, "hysteresis"))
    offset = value - level if rising else level - value

    # sample pairs that straddle the level
    before, after = offset[:-1], offset[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]

    if hysteresis > 0 and index.size:
        armed = np.where(offset < -hysteresis, np.arange(offset.size), -1)
        last_armed = np.maximum.accumulate(armed)
        kept, previous = [], -1
        for candidate in index:
            if last_armed[candidate] > previous:
                kept.append(candidate)
                previous = candidate
        index = np.asarray(kept, dtype=int)

    share = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + share * (time[index + 1] - time[index])


def _window(edges, start, stop):
    if start is not None:
        edges = edges[edges >= _number(start, "start")]
    if stop is not None:
        edges = edges[edges <= _number(stop, "stop")]
    return edges


def periods(time, value, level, start=None, stop=None, rising=True):
    """Durations of the whole cycles between crossings inside [start, stop]."""
    edges = _window(crossings(time, value, level, rising), start, stop)
    if edges.size < 2:
        raise ValueError(f"{edges.size} crossings of {level} in the window, fewer than 2")
    return np.diff(edges)


def frequency(time, value, level, start=None, stop=None, rising=True):
    """Mean frequency in Hz over the whole cycles inside [start, stop]."""
    edges = _window(crossings(time, value, level, rising), start, stop)
    if edges.size < 2:
        raise ValueError(f"{edges.size} crossings of {level} in the window, fewer than 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_time, ref_value, fb_time, fb_value, level):
    """Reference edge times and, for each, fb's rising edge minus the nearest ref rising edge.

    Every fb rising edge is paired with the ref rising edge nearest to it, so an
    error is positive when fb is late. Fb edges more than half a reference period
    outside the span of ref edges are dropped.
    """
    ref = crossings(ref_time, ref_value, level)
    fb = crossings(fb_time, fb_value, level)
    if ref.size < 2:
        raise ValueError(f"ref has {ref.size} rising edges, fewer than 2")
    if fb.size < 1:
        raise ValueError("fb has no rising edge")

    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)
    fb = fb[(fb >= ref[0] - half) & (fb <= ref[-1] + half)]
    if fb.size < 1:
        raise ValueError("no fb rising edge lies within the reference edges")

    after = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    nearest = np.where(fb - ref[after - 1] <= ref[after] - fb, after - 1, after)
    return ref[nearest], fb - ref[nearest]


def lock_verdict(ref_time, ref_value, fb_time, fb_value, level, target_hz, start, stop=None,
                 tolerance=1e-3, window=0.5e-9, clock=None):
    """Whether a run is in lock over [start, stop], and the figures behind the verdict.

    The frequency is that of fb, or of clock = (time, value) when given, and must
    be within tolerance (a fraction) of target_hz. The phase error must stay
    inside +-window (s) on every reference cycle of the interval.
    """
    target = _number(target_hz, "target_hz")
    tolerance = _number(tolerance, "tolerance")
    window = _number(window, "window")
    if target <= 0 or tolerance <= 0 or window <= 0:
        raise ValueError("target_hz, tolerance and window must be positive")
    clock_time, clock_value = clock if clock is not None else (fb_time, fb_value)
    measured = frequency(clock_time, clock_value, level, start, stop)

    edges, errors = phase_errors(ref_time, ref_value, fb_time, fb_value, level)
    start = _number(start, "start")
    stop = math.inf if stop is None else _number(stop, "stop")
    inside = (edges >= start) & (edges <= stop)
    paired, errors = edges[inside], errors[inside]
    if errors.size < 2:
        raise ValueError(f"{errors.size} reference cycles in the lock window, fewer than 2")

    # every reference cycle needs exactly one fb edge; the last half period of fb is not judged
    ref = crossings(ref_time, ref_value, level)
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)
    expected = ref[(ref >= start) & (ref <= min(stop, float(np.max(fb_time)) - half))]
    slipped = np.count_nonzero(~np.isin(expected, paired)) + paired.size - np.unique(paired).size

    frequency_error = measured / target - 1
    worst_phase = errors[np.argmax(np.abs(errors))]
    figures = {
        "frequency_hz": measured,
        "frequency_error_pct": 100 * frequency_error,
        "worst_phase_error_s": worst_phase,
        "mean_phase_error_s": float(np.mean(errors)),
        "cycles": int(errors.size),
        "slipped_cycles": int(slipped),
    }
    locked = abs(frequency_error) <= tolerance and abs(worst_phase) <= window and slipped == 0
    return bool(locked), figures


def spacing_errors(edges):
    """Every adjacent-phase spacing minus T/M, as one array for each pair k to k+1.

    edges holds the rising-edge times of the M phases n0..n(M-1) in order; the
    last pair runs from n(M-1) to n0 of the next cycle. T is the mean period of
    the phases themselves.
    """
    if edges is None or isinstance(edges, (str, bytes)):
        raise ValueError("edges are missing")
    phases = [_edges(phase, f"phase {index}") for index, phase in enumerate(edges)]
    if len(phases) < 2:
        raise ValueError(f"{len(phases)} phases, fewer than 2")
    for index, phase in enumerate(phases):
        if phase.size < 2:
            raise ValueError(f"phase {index} has {phase.size} edges, fewer than 2")
    period = np.mean([(phase[-1] - phase[0]) / (phase.size - 1) for phase in phases])
    step = period / len(phases)

    # each edge against the first edge of the next phase at or after it
    result = []
    for index, phase in enumerate(phases):
        following = phases[(index + 1) % len(phases)]
        position = np.searchsorted(following, phase, side="left")
        paired = position < following.size
        if not np.any(paired):
            raise ValueError(f"phase {(index + 1) % len(phases)} has no edge after phase {index}")
        result.append(following[position[paired]] - phase[paired] - step)
    return result


def spacing_error(edges):
    """Worst |t(k+1) - t(k) - T/M| in s over every adjacent pair and cycle."""
    return max(float(np.max(np.abs(pair))) for pair in spacing_errors(edges))


def _segment_integrals(z):
    """(e^z - 1)/z and (e^z (z - 1) + 1)/z^2, by series where z is small to avoid cancellation."""
    small = np.abs(z) < 0.5
    first = np.empty_like(z)
    second = np.empty_like(z)
    big = z[~small]
    first[~small] = (np.exp(big) - 1) / big
    second[~small] = (np.exp(big) * (big - 1) + 1) / big ** 2
    near = z[small]
    term = np.ones_like(near)
    first_sum = np.zeros_like(near)
    second_sum = np.zeros_like(near)
    for order in range(14):
        first_sum += term / (order + 1)
        second_sum += term / (order + 2)
        term = term * near / (order + 1)
    first[small] = first_sum
    second[small] = second_sum
    return first, second


def ripple_amplitude(time, vctrl, fref, start=None, stop=None):
    """Amplitude in V of the fref component of vctrl over whole reference cycles.

    The samples are read as straight segments and integrated exactly against
    e^(-j 2 pi fref t). The linear drift is fitted to the mean of each reference
    cycle, so the harmonics of the ripple do not bias it, and is removed first.
    """
    time, vctrl = _waveform(time, vctrl)
    fref = _number(fref, "fref")
    if fref <= 0:
        raise ValueError("fref must be positive")
    first = time[0] if start is None else _number(start, "start")
    last = time[-1] if stop is None else _number(stop, "stop")
    slack = 1e-9 / fref
    if first < time[0] - slack or last > time[-1] + slack:
        raise ValueError("the window reaches beyond the samples")
    cycles = math.floor((last - first) * fref + 1e-9)
    if cycles < 1:
        raise ValueError("the window holds no whole reference cycle")
    first = max(first, time[0])
    last = min(first + cycles / fref, time[-1])

    # samples on the window, with every cycle boundary as a sample
    boundaries = first + np.arange(cycles + 1) / fref
    boundaries[-1] = last
    inside = time[(time > first) & (time < last)]
    if inside.size < 4 * cycles:
        raise ValueError("too few samples in the window for the fref component")
    grid = np.union1d(inside, boundaries)
    wave = np.interp(grid, time, vctrl)

    # drift from the cycle means
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (wave[:-1] + wave[1:]) / 2)))
    means = np.diff(np.interp(boundaries, grid, area)) / np.diff(boundaries)
    if cycles >= 2:
        slope = np.polyfit(boundaries[:-1] + 0.5 / fref, means, 1)[0]
    else:
        slope = (wave[-1] - wave[0]) / (last - first)
    wave = wave - slope * (grid - first)

    # fref bin of the straight segments
    omega = 2 * math.pi * fref
    width = np.diff(grid)
    rotation = np.exp(-1j * omega * (grid[:-1] - first))
    level, ramp = _segment_integrals(-1j * omega * width)
    total = np.sum(width * rotation * (wave[:-1] * level + np.diff(wave) * ramp))
    return float(2 * abs(total) / (last - first))


def spur_dbc(time, vctrl, fref, kvco_hz_per_v, start=None, stop=None):
    """Reference sideband in dBc that the fref ripple of vctrl makes through a gain Kvco (Hz/V).

    beta = Kvco A / fref, and a narrow-band FM sideband is beta/2 of the carrier.
    """
    kvco = abs(_number(kvco_hz_per_v, "kvco_hz_per_v"))
    if kvco == 0:
        raise ValueError("kvco_hz_per_v is zero")
    amplitude = ripple_amplitude(time, vctrl, fref, start, stop)
    beta = kvco * amplitude / float(fref)
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def worst_spur(time, vctrl, fref, kvcos, start=None, stop=None):
    """Worst reference sideband in dBc over a list of oscillator gains (Hz/V), one per band."""
    if kvcos is None or isinstance(kvcos, (str, bytes)) or len(kvcos) == 0:
        raise ValueError("no oscillator gain given")
    amplitude = ripple_amplitude(time, vctrl, fref, start, stop)
    gains = [abs(_number(kvco, "kvco")) for kvco in kvcos]
    if min(gains) == 0:
        raise ValueError("an oscillator gain is zero")
    if amplitude == 0:
        return -math.inf
    return max(20 * math.log10(gain * amplitude / float(fref) / 2) for gain in gains)


def _bands(bands):
    if bands is None or isinstance(bands, (str, bytes)):
        raise ValueError("bands are missing")
    table = []
    for code, band in enumerate(bands):
        try:
            low, high = band
        except (TypeError, ValueError) as error:
            raise ValueError(f"band {code} is not a (f_low, f_high) pair") from error
        low, high = _number(low, f"band {code} f_low"), _number(high, f"band {code} f_high")
        if not 0 < low < high:
            raise ValueError(f"band {code} has f_low {low} not below f_high {high}")
        table.append((low, high))
    if not table:
        raise ValueError("no band given")
    return table


def band_overlaps(bands, span=(600e6, 800e6)):
    """(code, pct) for each adjacent pair code, code+1 whose union touches span (Hz).

    The overlap is a share of the smaller of the two band widths, and is negative
    where the pair leaves a gap.
    """
    table = _bands(bands)
    if len(table) < 2:
        raise ValueError("fewer than 2 bands")
    span_low, span_high = sorted(_number(value, "span") for value in span)
    result = []
    for code, ((low, high), (next_low, next_high)) in enumerate(zip(table, table[1:])):
        if max(high, next_high) < span_low or min(low, next_low) > span_high:
            continue
        overlap = min(high, next_high) - max(low, next_low)
        result.append((code, 100 * overlap / min(high - low, next_high - next_low)))
    if not result:
        raise ValueError("no adjacent pair of bands reaches the span")
    return result


def band_overlap_pct(bands, span=(600e6, 800e6)):
    """Least overlap of adjacent bands reaching span (Hz), as a share of the smaller band width."""
    return min(pct for _, pct in band_overlaps(bands, span))


def range_low(bands):
    return min(low for low, _ in _bands(bands))


def range_high(bands):
    return max(high for _, high in _bands(bands))


def fit_tuning(vctrl, freq, vmid):
    """f0, kvco1 (1/V), kvco2 (1/V^2) of f = f0 (1 + kvco1 x + kvco2 x^2), x = vctrl - vmid, by least squares."""
    vctrl = _samples(vctrl, "vctrl", least=3)
    freq = _samples(freq, "freq", least=3)
    vmid = _number(vmid, "vmid")
    if vctrl.size != freq.size:
        raise ValueError(f"vctrl has {vctrl.size} points and freq {freq.size}")
    if np.unique(vctrl).size < 3:
        raise ValueError("a quadratic needs 3 distinct vctrl values")
    offset = vctrl - vmid
    basis = np.column_stack((np.ones(offset.size), offset, offset ** 2))
    (constant, slope, curvature), *_ = np.linalg.lstsq(basis, freq, rcond=None)
    if constant <= 0:
        raise ValueError("the fitted frequency at vmid is not positive")
    return float(constant), float(slope / constant), float(curvature / constant)


def settling(time, ref, fb, level, fref, window, tolerance, hold):
    """A settling run judged over its last `hold` seconds, and the time, from the first reference
    edge, after which every cycle's phase error stayed inside the window."""
    time, ref = _waveform(time, ref)
    fb = _samples(fb, "fb")
    hold = _number(hold, "hold")
    end = float(time[-1])
    if end - hold <= time[0]:
        raise ValueError("the run is shorter than the hold time")
    locked, figures = lock_verdict(time, ref, time, fb, level, fref, end - hold, end, tolerance, window)
    edges, errors = phase_errors(time, ref, time, fb, level)
    outside = edges[np.abs(errors) >= window]
    first = float(crossings(time, ref, level)[0])
    later = edges[edges > outside[-1]] if outside.size else edges
    figures["lock_time_s"] = float(later[0]) - first if later.size else math.inf
    return locked, figures


def pulse_width(time, value, level, start, stop):
    """Time that value spends above level between start and stop."""
    time, value = _waveform(time, value)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the interval lies outside the waveform")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, value) > level) * (stop - start))


def locked_cycles(time, ref, fb, ring, up, down, level, start, cycles, fref):
    """A run started in lock: the ring's rising edges in each fb period, and whether the pump's
    net pulse (up width less down width) has the sign of every cycle's phase error
    (fb late asks for up). Cycles within 20 ps of zero error, and those beyond a quarter of the
    reference period, where the detector's state and the nearest edge can disagree, are not judged."""
    time, ref = _waveform(time, ref)
    stop = _number(start, "start") + _number(cycles, "cycles") / _number(fref, "fref")
    edges, errors = phase_errors(time, ref, time, fb, level)
    keep = edges < stop
    edges, errors = edges[keep], errors[keep]
    fb_edges = crossings(time, fb, level)
    fb_edges = fb_edges[(fb_edges > edges[0] - 0.5 / fref) & (fb_edges < stop + 0.5 / fref)]
    ring_edges = crossings(time, ring, level)
    if fb_edges.size < 2:
        raise ValueError("fewer than two fb edges in the locked run")
    counts = [int(np.count_nonzero((ring_edges >= left) & (ring_edges < right))) for left, right in zip(fb_edges, fb_edges[1:])]
    judged = []
    for edge, error in zip(edges, errors):
        if abs(error) < 20e-12 or abs(error) > 0.25 / fref:
            continue
        begin = edge + min(error, 0) - 0.2e-9
        end = min(edge + max(error, 0) + 2e-9, float(time[-1]))
        net = pulse_width(time, up, level, begin, end) - pulse_width(time, down, level, begin, end)
        judged.append((net > 0) == (error > 0))
    return {"counts": counts, "judged": len(judged), "right_sign": bool(judged) and all(judged),
            "mean_phase_error_s": float(np.mean(errors))}


def average_power(time, current, volts, start, stop):
    """Mean power drawn through a supply source (ngspice's current flows into its + node)."""
    time, current = _waveform(time, current)
    start, stop = _number(start, "start"), _number(stop, "stop")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the power window")
    energy = np.trapezoid(-current[inside], time[inside]) * _number(volts, "volts")
    return float(energy / (time[inside][-1] - time[inside][0]))


def settled_error(edges, errors, start):
    """The phase error that a settling tail approaches: e = final + a·exp(−t/τ) fitted to the
    cycles from start on, with τ searched from 50 ns to 20 µs. Returns (final, τ)."""
    edges, errors = _edges(edges, "edges"), _samples(errors, "errors")
    if edges.size != errors.size:
        raise ValueError("edges and errors differ in length")
    keep = edges >= _number(start, "start")
    time, error = edges[keep] - edges[keep][0] if np.any(keep) else edges[keep], errors[keep]
    if time.size < 8:
        raise ValueError(f"{time.size} cycles to fit, fewer than 8")
    best = None
    for tau in np.geomspace(50e-9, 20e-6, 200):
        basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
        solution, *_ = np.linalg.lstsq(basis, error, rcond=None)
        residual = float(np.sum((basis @ solution - error) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(solution[0]), float(tau))
    return best[1], best[2]
