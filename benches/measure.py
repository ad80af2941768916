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


def settled_frequency(time, value, level, bounds, ratio_max=0.8):
    """The frequency that a settling oscillator approaches, from its mean frequencies in three
    consecutive windows between the four times in `bounds`: an exponential approach leaves the
    differences of the window means in a constant ratio r, and the rest of the approach after the
    last window is its difference times r/(1 - r). Where the means do not settle one way (or r is
    above ratio_max), the last window's mean is returned."""
    bounds = [_number(bound, "bound") for bound in bounds]
    if len(bounds) != 4 or any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise ValueError("bounds must be four increasing times")
    means = [frequency(time, value, level, left, right) for left, right in zip(bounds, bounds[1:])]
    first, second = means[1] - means[0], means[2] - means[1]
    if first == 0 or second * first <= 0 or abs(second) >= abs(first):
        return means[2]
    ratio = second / first
    if ratio > ratio_max:
        return means[2]
    return means[2] + second * ratio / (1 - ratio)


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


def window_gains(vctrl, freq, vmid, window):
    """Kvco/f (1/V) of one band across the control window from three points: the chord of each
    half over its mean frequency, then the fitted slope at each end of the window over the fitted
    frequency there."""
    vctrl = _samples(vctrl, "vctrl", least=3)
    freq = _samples(freq, "freq", least=3)
    if vctrl.size != 3 or freq.size != 3:
        raise ValueError("window gains take exactly three points")
    if not np.all(np.diff(vctrl) > 0):
        raise ValueError("the three control voltages must rise")
    f0, slope, curve = fit_tuning(vctrl, freq, vmid)
    chords = [(right - left) / (b - a) / ((right + left) / 2) for a, b, left, right in zip(vctrl, vctrl[1:], freq, freq[1:])]
    ends = []
    for edge in window:
        offset = _number(edge, "window") - vmid
        ends.append((slope + 2 * curve * offset) / (1 + slope * offset + curve * offset ** 2))
    return [float(value) for value in chords + ends]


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


def locked_cycles(time, ref, fb, ring, up, down, level, start, cycles, fref, least=20e-12, span=5e-12, slope_min=0.5):
    """A run started in lock: each cycle's phase error, the ring's rising edges in each fb period,
    and whether the pump's corrections have the sign of the phase error (fb late asks for up).

    Each cycle's net pulse (up width less down width) is its error plus the detector's own width
    offset, a few ps. So a cycle is judged on its own only where its error is at least `least`,
    and where the errors spread over at least `span`, the net pulse must also rise with the error
    at a slope of at least slope_min (1 for an ideal detector). Cycles beyond a quarter of the
    reference period, where the detector's state and the nearest edge can disagree, are left out.
    With nothing judged either way the corrections do not pass."""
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
    judged, nets, near = [], [], []
    for edge, error in zip(edges, errors):
        if abs(error) > 0.25 / fref:
            continue
        begin = edge + min(error, 0) - 0.2e-9
        end = min(edge + max(error, 0) + 2e-9, float(time[-1]))
        net = pulse_width(time, up, level, begin, end) - pulse_width(time, down, level, begin, end)
        nets.append(net)
        near.append(error)
        if abs(error) >= least:
            judged.append((net > 0) == (error > 0))
    slope = None
    if len(near) >= 3 and max(near) - min(near) >= span:
        slope = float(np.polyfit(near, nets, 1)[0])
    right = (bool(judged) or slope is not None) and all(judged) and (slope is None or slope >= slope_min)
    return {"counts": counts, "judged": len(judged), "right_sign": right, "slope": slope,
            "mean_phase_error_s": float(np.mean(errors)), "errors": [float(error) for error in errors],
            "nets": [float(net) for net in nets]}


def supply_step_response(time, ref, fb, wide, level, step, late, fref):
    """A locked run whose supply steps at `step`: the mean phase error over the 0.2 us before the
    step, the largest after it, the largest from `late` after it to the run's end, and the longest
    run of consecutive reference cycles with wide high, sampled in the middle of each cycle."""
    time, ref = _waveform(time, ref)
    _, fb = _waveform(time, fb)
    _, wide = _waveform(time, wide)
    step, late, fref = _number(step, "step"), _number(late, "late"), _number(fref, "fref")
    level = _number(level, "level")
    edges, errors = phase_errors(time, ref, time, fb, level)
    before = errors[(edges >= step - 0.2e-6) & (edges < step)]
    after = errors[edges >= step]
    tail = errors[edges >= step + late]
    if before.size < 1 or after.size < 1 or tail.size < 1:
        raise ValueError("the run does not cover 0.2 us before the step and the late window after it")
    ref_edges = crossings(time, ref, level)
    middles = ref_edges[(ref_edges >= step) & (ref_edges + 0.5 / fref <= time[-1])] + 0.5 / fref
    high = np.interp(middles, time, wide) > level
    longest = run = 0
    for flag in high:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    worst = after[np.argmax(np.abs(after))]
    return {"before_s": float(np.mean(before)), "peak_s": float(worst),
            "late_s": float(np.max(np.abs(tail))), "wide_cycles": longest}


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
    cycles from start on. τ is searched from 50 ns to 20 µs on a log grid, then by golden section
    between the best grid point's neighbours. Returns (final, τ)."""
    edges, errors = _edges(edges, "edges"), _samples(errors, "errors")
    if edges.size != errors.size:
        raise ValueError("edges and errors differ in length")
    keep = edges >= _number(start, "start")
    time, error = edges[keep] - edges[keep][0] if np.any(keep) else edges[keep], errors[keep]
    if time.size < 8:
        raise ValueError(f"{time.size} cycles to fit, fewer than 8")

    def fit(log_tau):
        basis = np.column_stack([np.ones_like(time), np.exp(-time / math.exp(log_tau))])
        solution, *_ = np.linalg.lstsq(basis, error, rcond=None)
        return float(np.sum((basis @ solution - error) ** 2)), float(solution[0])

    # coarse grid
    grid = np.log(np.geomspace(50e-9, 20e-6, 200))
    best = int(np.argmin([fit(point)[0] for point in grid]))

    # refine the grid's optimum, because at ss the tail is still about 30 ps from its final value
    # at the run's end and the final value moved by about 4 ps between neighbouring grid points
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    left, right = high - golden * (high - low), low + golden * (high - low)
    left_residual, right_residual = fit(left)[0], fit(right)[0]
    for _ in range(40):
        if left_residual <= right_residual:
            high, right, right_residual = right, left, left_residual
            left = high - golden * (high - low)
            left_residual = fit(left)[0]
        else:
            low, left, left_residual = left, right, right_residual
            right = low + golden * (high - low)
            right_residual = fit(right)[0]
    middle = 0.5 * (low + high)
    return fit(middle)[1], math.exp(middle)


def settled_level(time, value, start):
    """Time average of a waveform from start to its end, such as a reference voltage after
    its settling."""
    time, value = _waveform(time, value)
    start = _number(start, "start")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples after {start:g} s")
    t = time[inside]
    return float(np.trapezoid(value[inside], t) / (t[-1] - t[0]))


def slot_frequencies(edges, starts, stops):
    """Mean frequency of the rising edges inside each [start, stop]; each slot needs two edges."""
    edges = _edges(edges, "edges")
    starts, stops = _samples(starts, "starts", least=1), _samples(stops, "stops", least=1)
    if starts.size != stops.size or np.any(stops <= starts):
        raise ValueError("slots must pair a start with a later stop")
    found = []
    for start, stop in zip(starts, stops):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            raise ValueError(f"{inside.size} edges between {start:.4g} and {stop:.4g} s, fewer than 2")
        found.append(float((inside.size - 1) / (inside[-1] - inside[0])))
    return found


def largest_step(frequencies):
    """Largest ratio less one between neighbours of a list ordered from fast to slow."""
    values = _samples(list(frequencies), "frequencies")
    if np.any(values <= 0):
        raise ValueError("frequencies must be positive")
    return float(np.max(values[:-1] / values[1:] - 1))


def bank_figures(frequencies, width):
    """Steps of a binary bank at every carry ((2^k - 1) to 2^k), and each bit's weight against bit 0,
    read as capacitance (1/f). frequencies: {code: Hz} holding 0 and both sides of every carry."""
    if not isinstance(frequencies, dict):
        raise ValueError("frequencies must map codes to Hz")
    needed = {0, *(1 << bit for bit in range(width)), *((1 << bit) - 1 for bit in range(width))}
    missing = sorted(needed - set(frequencies))
    if missing:
        raise ValueError(f"codes {missing} are missing")
    for code, value in frequencies.items():
        if _number(value, f"code {code}") <= 0:
            raise ValueError(f"code {code} has no positive frequency")
    codes = sorted(frequencies)
    steps = [frequencies[(1 << bit) - 1] / frequencies[1 << bit] - 1 for bit in range(width)]
    ordered = [frequencies[code] for code in codes]
    monotonic = all(left > right for left, right in zip(ordered, ordered[1:]))
    unit = 1 / frequencies[1] - 1 / frequencies[0]
    if unit <= 0:
        raise ValueError("bit 0 does not slow the ring")
    weights = [(1 / frequencies[1 << bit] - 1 / frequencies[0]) / unit / (1 << bit) - 1 for bit in range(1, width)]
    figures = {"bank_monotonic": int(monotonic), "bank_step_min_pct": 100 * min(steps), "bank_step_max_pct": 100 * max(steps),
               "bank_weight_error_pct": 100 * max(map(abs, weights), default=0.0)}
    return figures


def flag_threshold(pairs):
    """(threshold, monotonic) of a flag over sizes: low up to the threshold, high beyond it.
    pairs: [(size, flag)]. The threshold is nan where the flag does not switch once."""
    if not pairs:
        raise ValueError("no sizes")
    sizes = sorted(pairs)
    outside = [size for size, flag in sizes if flag]
    inside = [size for size, flag in sizes if not flag]
    monotonic = bool(outside) and all(size < min(outside) for size in inside)
    threshold = (min(outside) + max(inside, default=0.0)) / 2 if monotonic else math.nan
    return threshold, monotonic


def threshold_span(thresholds):
    """(least, greatest) of flag thresholds; both nan where any one is nan, because a flag that
    never switched cleanly has no threshold to compare."""
    if isinstance(thresholds, (str, bytes)) or not thresholds:
        raise ValueError("no thresholds")
    values = []
    for value in thresholds:
        if isinstance(value, float) and math.isnan(value):
            return math.nan, math.nan
        values.append(_number(value, "threshold"))
    return min(values), max(values)


def search_band(frequencies, target):
    """The logic's band search: MSB first, a bit stays set while the band runs faster than the
    target, then the result and its slower neighbour are compared and the nearer wins.
    frequencies: {code: Hz} for every code of the bank, code 0 the fastest."""
    code = _descend(frequencies, target)
    if code < max(frequencies) and abs(frequencies[code + 1] - target) < abs(frequencies[code] - target):
        code += 1
    return code


def _descend(frequencies, target):
    """search_band's descent over a bank that holds every code: the code whose bits stay set, MSB
    first, while the band runs faster than the target."""
    if not isinstance(frequencies, dict) or not frequencies:
        raise ValueError("frequencies must map every code to Hz")
    top = max(frequencies)
    if sorted(frequencies) != list(range(top + 1)) or top & (top + 1):
        raise ValueError("frequencies must hold every code of a binary bank")
    target = _number(target, "target")
    code = 0
    bit = (top + 1) >> 1
    while bit:
        if _number(frequencies[code | bit], f"code {code | bit}") > target:
            code |= bit
        bit >>= 1
    return code


def vctrl_for(fit, vmid, target):
    """The vctrl nearest vmid at which a fitted band reaches target."""
    f0, slope, curve = (_number(value, "fit") for value in fit)
    vmid, target = _number(vmid, "vmid"), _number(target, "target")
    a, b, c = f0 * curve, f0 * slope, f0 - target
    if abs(a) < 1e-12 * f0:
        if b == 0:
            raise ValueError("the band does not tune")
        return vmid - c / b
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        raise ValueError("the band never reaches the target")
    root = math.sqrt(discriminant)
    return vmid + min(((-b + root) / (2 * a), (-b - root) / (2 * a)), key=abs)


def fb_phase_errors(time, ref, fb, level):
    """fb's rising edges and, for each, its time less the nearest ref rising edge (fb late is
    positive). The edge times are fb's own, so they increase even when fb runs fast."""
    ref_edges = crossings(time, ref, level)
    fb_edges = crossings(time, fb, level)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise ValueError("too few edges for phase errors")
    half = 0.5 * (ref_edges[-1] - ref_edges[0]) / (ref_edges.size - 1)
    fb_edges = fb_edges[(fb_edges >= ref_edges[0] - half) & (fb_edges <= ref_edges[-1] + half)]
    if fb_edges.size < 1:
        raise ValueError("no fb rising edge lies within the reference edges")
    after = np.clip(np.searchsorted(ref_edges, fb_edges), 1, ref_edges.size - 1)
    nearest = np.where(fb_edges - ref_edges[after - 1] <= ref_edges[after] - fb_edges, after - 1, after)
    return fb_edges, fb_edges - ref_edges[nearest]


def detector_lock(time, ref, fb, lock, level, fref, tolerance, hold):
    """A run judged by its lock detector: the time it last asserted, whether it then stayed
    asserted for at least `hold` to the end of the run, and fb's frequency error over the last
    `hold`. Locked means both, with the frequency within tolerance of fref."""
    time, lock = _waveform(time, lock)
    fref, tolerance, hold = _number(fref, "fref"), _number(tolerance, "tolerance"), _number(hold, "hold")
    level = _number(level, "level")
    end = float(time[-1])
    if end - hold <= time[0]:
        raise ValueError("the run is shorter than the hold time")
    rises = crossings(time, lock, level)
    falls = crossings(time, lock, level, rising=False)
    asserted = float(rises[-1]) if rises.size else math.inf
    held = rises.size > 0 and not np.any(falls > asserted) and lock[-1] > level and end - asserted >= hold
    measured = frequency(time, fb, level, end - hold, end)
    error = measured / fref - 1
    return {"locked": bool(held and abs(error) <= tolerance), "assert_s": asserted, "frequency_error": float(error)}


def response_difference_pct(edges, errors, model_edges, model_errors, step):
    """Largest difference of two phase-error responses, as a share of the step, over the span
    both cover; the model's response is interpolated at the run's edges."""
    edges, errors = _edges(edges, "edges"), _samples(errors, "errors")
    model_edges, model_errors = _edges(model_edges, "model edges"), _samples(model_errors, "model errors")
    if edges.size != errors.size or model_edges.size != model_errors.size:
        raise ValueError("edges and errors differ in length")
    step = _number(step, "step")
    if step == 0:
        raise ValueError("the step is zero")
    inside = (edges >= model_edges[0]) & (edges <= model_edges[-1])
    if np.count_nonzero(inside) < 8:
        raise ValueError("the responses share fewer than 8 cycles")
    model = np.interp(edges[inside], model_edges, model_errors)
    return float(100 * np.max(np.abs(model - errors[inside])) / abs(step))


def bank_table(frequencies, top):
    """Every code's frequency from a few measured codes of a binary bank, with 1/f (the node
    capacitance) fitted as a straight line in the code."""
    if not isinstance(frequencies, dict) or len(frequencies) < 2:
        raise ValueError("a bank table needs at least two measured codes")
    codes = np.array(sorted(frequencies), dtype=float)
    periods = np.array([1 / _number(frequencies[code], f"code {code}") for code in sorted(frequencies)])
    if np.any(periods <= 0):
        raise ValueError("frequencies must be positive")
    slope, intercept = np.polyfit(codes, periods, 1)
    if slope <= 0:
        raise ValueError("the bank does not slow the ring")
    return {code: float(1 / (intercept + slope * code)) for code in range(int(top) + 1)}


def bank_filled(frequencies, top):
    """Every code's frequency of a binary bank from some measured codes, 0 and top among them: the
    measured codes as they are, the others with 1/f (the node capacitance) straight between the
    measured codes on either side. The measured codes must slow the ring in order, so that the
    table is monotonic and a search over it ends beside measured codes."""
    if not isinstance(frequencies, dict) or not frequencies:
        raise ValueError("frequencies must map measured codes to Hz")
    top = int(_number(top, "top"))
    codes = sorted(frequencies)
    if codes[0] != 0 or codes[-1] != top:
        raise ValueError(f"codes 0 and {top} must both be measured")
    values = [_number(frequencies[code], f"code {code}") for code in codes]
    if min(values) <= 0:
        raise ValueError("frequencies must be positive")
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError("the measured codes do not slow the ring in order")
    measured = dict(zip(codes, values))
    periods = np.interp(np.arange(top + 1), codes, [1 / value for value in values])
    return {code: measured.get(code, float(1 / periods[code])) for code in range(top + 1)}


def deciding_codes(frequencies, target):
    """The codes on which search_band decides: where its descent ends and the next code, which it
    compares with that one (the descent's code alone at the bank's top)."""
    last = _descend(frequencies, target)
    return [last, last + 1] if last < max(frequencies) else [last]


def pump_offset(early_skew, early_charge, late_skew, late_charge):
    """Skew of fb against ref at which the pump's charge per cycle is zero, on the straight line
    through an early and a late point (skews in ps, fb late positive; charges in fC into vctrl).
    Returns (offset in ps, gain in fC/ps). A charge that does not rise with the skew raises."""
    early_skew = _number(early_skew, "early skew")
    early_charge = _number(early_charge, "early charge")
    late_skew = _number(late_skew, "late skew")
    late_charge = _number(late_charge, "late charge")
    if late_skew <= early_skew:
        raise ValueError(f"the late skew ({late_skew} ps) is not later than the early one ({early_skew} ps)")
    gain = (late_charge - early_charge) / (late_skew - early_skew)
    if gain <= 0:
        raise ValueError("the pump's charge does not rise with the skew")
    return early_skew - early_charge / gain, gain


def worst_offset(offsets):
    """Largest magnitude among the offsets, keeping its sign."""
    if isinstance(offsets, (str, bytes, dict)) or not offsets:
        raise ValueError("no offsets")
    values = [_number(value, "offset") for value in offsets]
    return max(values, key=abs)


def ring_start(time, first, second, level, release, tolerance=0.01, phase_tolerance=0.05, tail=8):
    """Time from release until the two rails oscillate in antiphase within tolerance of their final frequency.

    The final period is the mean of first's last `tail` periods, which must agree with it to half the
    tolerance. The start is the first rising edge of first from which every period stays within the
    tolerance and every period holds one rising edge of second half a period (± phase_tolerance) later.
    """
    release = _number(release, "release")
    edges = crossings(time, first, level)
    edges = edges[edges > release]
    others = crossings(time, second, level)
    others = others[others > release]
    if edges.size < tail + 2:
        raise ValueError(f"{edges.size} rising edges after release, fewer than {tail + 2}: the ring does not run")
    spans = np.diff(edges)
    final = np.mean(spans[-tail:])
    if np.max(np.abs(spans[-tail:] / final - 1)) > tolerance / 2:
        raise ValueError("the period still moves over the last cycles: the ring has not settled")

    good = np.abs(spans / final - 1) <= tolerance
    for index, (begin, span) in enumerate(zip(edges[:-1], spans)):
        inside = others[(others >= begin) & (others < begin + span)]
        opposite = inside.size == 1 and abs((inside[0] - begin) / span - 0.5) <= phase_tolerance
        good[index] = good[index] and opposite
    if not np.all(good[-tail:]):
        raise ValueError("the rails are not half a period apart at the end: the ring runs in its common mode")
    bad = np.nonzero(~good)[0]
    begin = 0 if bad.size == 0 else bad[-1] + 1
    return float(edges[begin] - release), float(1 / final)
