import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREF = 50e6


def uneven_time(stop, points, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / np.sum(steps)))


def square(time, frequency, delay=0.0, edge=50e-12, vdd=1.8):
    """Trapezoid clock whose rising edges cross vdd/2 at delay + k/frequency."""
    phase = ((time - delay) * frequency + 0.25) % 1.0
    rise = edge * frequency
    wave = np.clip((phase - 0.25) / rise + 0.5, 0, 1)
    fall = np.clip((phase - 0.75) / rise + 0.5, 0, 1)
    return vdd * np.where(phase < 0.5, wave, 1 - fall)


# crossings and frequency

def test_crossings_of_sine_rising_and_falling():
    time = uneven_time(10.2e-9, 20000)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.9)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert rising == pytest.approx(np.arange(1, 11) * 1e-9, abs=0.05e-12)
    assert falling == pytest.approx(np.arange(0, 10) * 1e-9 + 0.5e-9, abs=0.05e-12)


def test_crossings_hysteresis_ignores_glitch():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8], dtype=float)
    value = np.array([0, 1.0, 0.85, 1.0, 1.8, 0, 1.8, 1.8, 0])
    assert measure.crossings(time, value, 0.9).size == 3
    kept = measure.crossings(time, value, 0.9, hysteresis=0.5)
    assert kept == pytest.approx([0.9, 5.5])


def test_frequency_of_square_wave():
    time = uneven_time(200e-9, 40000)
    value = square(time, 50e6, delay=3e-9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(50e6, rel=1e-6)
    assert measure.periods(time, value, 0.9) == pytest.approx(np.full(9, 20e-9), abs=0.01e-12)


def test_frequency_window_picks_its_own_cycles():
    time = uneven_time(400e-9, 80000)
    value = np.where(time < 200e-9, square(time, 50e6), square(time, 100e6, delay=1e-9))
    assert measure.frequency(time, value, 0.9, stop=195e-9) == pytest.approx(50e6, rel=1e-6)
    assert measure.frequency(time, value, 0.9, start=205e-9) == pytest.approx(100e6, rel=1e-6)


def test_frequency_falling_edges_of_uneven_duty():
    time = uneven_time(100e-9, 20000)
    value = 1.8 * ((time * 100e6) % 1.0 < 0.3)
    assert measure.frequency(time, value, 0.9, rising=False) == pytest.approx(100e6, rel=1e-3)


@pytest.mark.parametrize("time, value", [
    (None, [0, 1]),
    ([], []),
    ([0.0], [1.0]),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 1], [0, 1, 0]),
    ([0, 1, 2], ["0", "x", "1"]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ("0 1 2", [0, 1, 0]),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]]),
])
def test_crossings_refuses_bad_waveform(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.9)


def test_frequency_refuses_too_few_cycles():
    time = np.linspace(0, 30e-9, 3000)
    value = square(time, 50e6, delay=15e-9)
    assert measure.crossings(time, value, 0.9).size == 1
    with pytest.raises(ValueError):
        measure.frequency(time, value, 0.9)
    with pytest.raises(ValueError):
        measure.frequency(time, value, "level")


# phase error and lock

def test_phase_error_sign_and_value():
    time = uneven_time(400e-9, 100000)
    ref = square(time, FREF, delay=2e-9)
    late = square(time, FREF, delay=2.3e-9)
    early = square(time, FREF, delay=1.8e-9)
    edges, errors = measure.phase_errors(time, ref, time, late, 0.9)
    assert errors == pytest.approx(np.full(errors.size, 300e-12), abs=0.01e-12)
    assert edges[0] == pytest.approx(2e-9, abs=0.01e-12)
    _, errors = measure.phase_errors(time, ref, time, early, 0.9)
    assert errors.size >= 19
    assert errors == pytest.approx(np.full(errors.size, -200e-12), abs=0.01e-12)


def test_phase_error_on_separate_time_grids():
    ref_time = uneven_time(200e-9, 50000, seed=2)
    fb_time = uneven_time(200e-9, 30000, seed=3)
    _, errors = measure.phase_errors(ref_time, square(ref_time, FREF, 5e-9),
                                     fb_time, square(fb_time, FREF, 4.25e-9), 0.9)
    assert errors == pytest.approx(np.full(errors.size, -750e-12), abs=0.01e-12)


def test_lock_verdict():
    time = uneven_time(2e-6, 200000)
    ref = square(time, FREF)
    ring = square(time, 14 * FREF, delay=0.1e-9)

    locked, figures = measure.lock_verdict(time, ref, time, square(time, FREF, 0.2e-9), 0.9,
                                           FREF, start=1e-6)
    assert locked
    assert figures["worst_phase_error_s"] == pytest.approx(0.2e-9, abs=0.01e-12)
    assert figures["cycles"] == 50 and figures["slipped_cycles"] == 0

    locked, figures = measure.lock_verdict(time, ref, time, square(time, FREF, 0.2e-9), 0.9,
                                           14 * FREF, start=1e-6, clock=(time, ring))
    assert locked and abs(figures["frequency_error_pct"]) < 1e-4

    locked, figures = measure.lock_verdict(time, ref, time, square(time, FREF, 0.7e-9), 0.9,
                                           FREF, start=1e-6)
    assert not locked
    assert figures["worst_phase_error_s"] == pytest.approx(0.7e-9, abs=0.01e-12)

    slow = square(time, FREF * (1 - 0.002), 0.1e-9)
    locked, figures = measure.lock_verdict(time, ref, time, slow, 0.9, FREF, start=1.9e-6)
    assert not locked
    assert figures["frequency_error_pct"] == pytest.approx(-0.2, abs=1e-4)


def skewed_fb(time, delays):
    """fb whose cycle k rises at 1 ns + k / FREF + delays[k], changing delay while low."""
    cycle = np.clip(np.floor((time - 1e-9) * FREF + 0.25).astype(int), 0, len(delays) - 1)
    return square(time, FREF, delay=1e-9 + np.asarray(delays)[cycle])


@pytest.mark.parametrize("delays", [
    [-0.45e-9] + [0.1e-9, 0.2e-9, -0.1e-9] * 3,
    [0.1e-9, 0.2e-9, -0.1e-9] * 3 + [-0.45e-9],
])
def test_lock_verdict_worst_phase_first_and_last(delays):
    time = uneven_time((len(delays) + 0.5) / FREF, 50000)
    ref = square(time, FREF, delay=1e-9)
    locked, figures = measure.lock_verdict(time, ref, time, skewed_fb(time, delays), 0.9, FREF,
                                           start=0, tolerance=0.05)
    assert figures["worst_phase_error_s"] == pytest.approx(-0.45e-9, abs=0.01e-12)
    assert locked
    locked, _ = measure.lock_verdict(time, ref, time, skewed_fb(time, delays), 0.9, FREF,
                                     start=0, tolerance=0.05, window=0.4e-9)
    assert not locked


def test_lock_verdict_catches_missing_fb_cycles():
    time = uneven_time(2e-6, 200000)
    ref = square(time, FREF)
    stalled = np.where(time < 1.5e-6, square(time, FREF, 0.1e-9), 0.0)
    locked, figures = measure.lock_verdict(time, ref, time, stalled, 0.9, FREF, start=1e-6)
    assert not locked
    assert figures["slipped_cycles"] == 25
    assert abs(figures["frequency_error_pct"]) < 1e-4


def test_lock_verdict_refuses_empty_window():
    time = uneven_time(1e-6, 50000)
    ref = square(time, FREF)
    with pytest.raises(ValueError):
        measure.lock_verdict(time, ref, time, ref, 0.9, FREF, start=0.99e-6)
    with pytest.raises(ValueError):
        measure.lock_verdict(time, ref, time, ref, 0.9, 0, start=0)
    with pytest.raises(ValueError):
        measure.phase_errors(time, ref, time, np.zeros(time.size), 0.9)


# phase spacing

PERIOD = 1.5e-9


def phases(skews, cycles=6):
    return [[cycle * PERIOD + (k * PERIOD / 8) + skew for cycle in range(cycles)]
            for k, skew in enumerate(skews)]


def test_spacing_error_even_phases():
    assert measure.spacing_error(phases([0.0] * 8)) == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("skews", [
    [0, 9e-12, 0, 0, 0, 0, 0, 2e-12],
    [0, 2e-12, 0, 0, 0, 0, 0, 9e-12],
])
def test_spacing_error_worst_first_and_last(skews):
    assert measure.spacing_error(phases(skews)) == pytest.approx(9e-12, abs=1e-16)


def test_spacing_error_wraps_from_last_phase_to_first():
    skews = [k * 1e-12 for k in range(8)]
    pairs = measure.spacing_errors(phases(skews))
    assert [float(np.max(np.abs(pair))) for pair in pairs] == pytest.approx([1e-12] * 7 + [7e-12], abs=1e-16)
    assert np.all(pairs[7] < 0)
    assert measure.spacing_error(phases(skews)) == pytest.approx(7e-12, abs=1e-16)


def test_spacing_error_period_from_phases():
    slower = [[cycle * 2 * PERIOD + k * 2 * PERIOD / 8 for cycle in range(4)] for k in range(8)]
    assert measure.spacing_error(slower) == pytest.approx(0, abs=1e-16)


def test_spacing_error_catches_reversed_phases():
    assert measure.spacing_error(phases([0.0] * 8)[::-1]) == pytest.approx(6 * PERIOD / 8, rel=1e-9)


@pytest.mark.parametrize("edges", [
    None,
    [],
    [[0.0, 1e-9]],
    phases([0.0] * 7) + [[1e-9]],
    phases([0.0] * 7) + [[2e-9, 1e-9, 3e-9]],
    phases([0.0] * 7) + [["a", "b"]],
    phases([0.0] * 7) + [None],
])
def test_spacing_error_refuses_bad_edges(edges):
    with pytest.raises(ValueError):
        measure.spacing_error(edges)


# reference spur

def test_spur_of_sinusoidal_ripple_with_drift():
    time = uneven_time(20 / FREF + 3e-9, 60000)
    ripple = 1e-3 * np.sin(2 * np.pi * FREF * time + 0.4)
    vctrl = 0.85 + 2e3 * time + ripple + 0.5e-3 * np.cos(4 * np.pi * FREF * time)
    assert measure.ripple_amplitude(time, vctrl, FREF) == pytest.approx(1e-3, rel=1e-4)
    # beta = 400e6 * 1e-3 / 50e6 = 8e-3, sideband beta/2
    assert measure.spur_dbc(time, vctrl, FREF, 400e6) == pytest.approx(20 * math.log10(4e-3), abs=0.01)


def test_spur_of_pump_pulses():
    width, height, edge = 0.5e-9, 20e-3, 10e-12
    corners = np.add.outer(np.arange(10) / FREF + 1e-9, [0, edge, width, width + edge]).ravel()
    time = np.unique(np.concatenate((uneven_time(10 / FREF, 4000), corners)))
    position = (time - 1e-9) % (1 / FREF)
    vctrl = 0.85 + height * np.clip(np.minimum(position, width + edge - position) / edge, 0, 1)
    # trapezoid pulses, width between the half-height points
    amplitude = 2 * height / np.pi * np.sin(np.pi * width * FREF)
    assert measure.ripple_amplitude(time, vctrl, FREF) == pytest.approx(amplitude, rel=1e-6)


def test_spur_window():
    time = uneven_time(40 / FREF, 80000)
    ripple = np.where(time < 20 / FREF, 1e-3, 4e-3) * np.sin(2 * np.pi * FREF * time)
    assert measure.ripple_amplitude(time, 0.85 + ripple, FREF, start=21 / FREF) == pytest.approx(4e-3, rel=1e-3)
    assert measure.ripple_amplitude(time, 0.85 + ripple, FREF, stop=19.5 / FREF) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("gains", [[400e6, 100e6, 250e6], [100e6, 250e6, 400e6]])
def test_worst_spur_over_bands(gains):
    time = uneven_time(10 / FREF, 20000)
    vctrl = 0.85 + 1e-3 * np.sin(2 * np.pi * FREF * time)
    assert measure.worst_spur(time, vctrl, FREF, gains) == pytest.approx(20 * math.log10(4e-3), abs=0.01)


def test_spur_refuses_bad_input():
    time = uneven_time(10 / FREF, 2000)
    vctrl = 0.85 + 1e-3 * np.sin(2 * np.pi * FREF * time)
    with pytest.raises(ValueError):
        measure.spur_dbc(time[:50], vctrl[:50], FREF, 400e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, 0, 400e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, FREF, "kvco")
    with pytest.raises(ValueError):
        measure.spur_dbc(time, vctrl, FREF, 400e6, stop=20 / FREF)
    with pytest.raises(ValueError):
        measure.worst_spur(time, vctrl, FREF, [])
    with pytest.raises(ValueError):
        measure.spur_dbc(time[::-1], vctrl, FREF, 400e6)


# bands

MHZ = 1e6


def test_band_overlap_worst_first_and_last():
    bands = [(850 * MHZ, 1050 * MHZ), (780 * MHZ, 870 * MHZ), (700 * MHZ, 820 * MHZ), (620 * MHZ, 740 * MHZ)]
    # smaller widths 90, 90, 120: overlaps 20, 40, 40
    overlaps = measure.band_overlaps(bands)
    assert [code for code, _ in overlaps] == [0, 1, 2]
    assert [pct for _, pct in overlaps] == pytest.approx([100 * 20 / 90, 100 * 40 / 90, 100 * 40 / 120])
    assert measure.band_overlap_pct(bands) == pytest.approx(100 * 20 / 90)
    last = [(850 * MHZ, 1000 * MHZ), (780 * MHZ, 900 * MHZ), (700 * MHZ, 800 * MHZ), (640 * MHZ, 710 * MHZ)]
    # overlaps 50 of 120, 20 of 100, 10 of 70
    assert measure.band_overlap_pct(last) == pytest.approx(100 * 10 / 70)


def test_band_overlap_gap_is_negative():
    bands = [(760 * MHZ, 900 * MHZ), (650 * MHZ, 750 * MHZ)]
    assert measure.band_overlap_pct(bands) == pytest.approx(-10.0)


def test_band_overlap_skips_pairs_outside_span():
    bands = [(1020 * MHZ, 1200 * MHZ), (990 * MHZ, 1010 * MHZ), (790 * MHZ, 995 * MHZ),
             (700 * MHZ, 800 * MHZ), (590 * MHZ, 720 * MHZ), (500 * MHZ, 595 * MHZ), (400 * MHZ, 450 * MHZ)]
    # the gaps of pairs 0 and 5 lie wholly outside 600 to 800 MHz
    overlaps = measure.band_overlaps(bands)
    assert [code for code, _ in overlaps] == [1, 2, 3, 4]
    assert [pct for _, pct in overlaps] == pytest.approx([25, 10, 20, 100 * 5 / 95])
    assert measure.band_overlap_pct(bands) == pytest.approx(100 * 5 / 95)
    assert measure.range_low(bands) == 400 * MHZ
    assert measure.range_high(bands) == 1200 * MHZ


@pytest.mark.parametrize("bands", [
    None,
    [],
    [(700 * MHZ, 800 * MHZ)],
    [(700 * MHZ, 800 * MHZ), (750 * MHZ, 650 * MHZ)],
    [(700 * MHZ, 800 * MHZ), ("x", 750 * MHZ)],
    [(700 * MHZ, 800 * MHZ), (650 * MHZ,)],
    [(2e9, 3e9), (1.5e9, 2.1e9)],
])
def test_band_overlap_refuses_bad_table(bands):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(bands)


def test_range_refuses_empty_table():
    with pytest.raises(ValueError):
        measure.range_low([])
    with pytest.raises(ValueError):
        measure.range_high(None)


# tuning fit

def test_fit_tuning_recovers_quadratic():
    vctrl = np.linspace(0.5, 1.2, 8)
    offset = vctrl - 0.85
    freq = 700e6 * (1 + 0.57 * offset - 0.12 * offset ** 2)
    f0, kvco1, kvco2 = measure.fit_tuning(vctrl, freq, 0.85)
    assert f0 == pytest.approx(700e6, rel=1e-9)
    assert kvco1 == pytest.approx(0.57, rel=1e-9)
    assert kvco2 == pytest.approx(-0.12, rel=1e-9)


def test_fit_tuning_falling_curve_keeps_sign():
    vctrl = [0.5, 0.7, 0.85, 1.0, 1.2]
    freq = [800e6 * (1 - 0.4 * (v - 0.85)) for v in vctrl]
    f0, kvco1, kvco2 = measure.fit_tuning(vctrl, freq, 0.85)
    assert (f0, kvco1) == pytest.approx((800e6, -0.4), rel=1e-9)
    assert kvco2 == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("vctrl, freq", [
    ([0.5, 1.2], [600e6, 800e6]),
    ([0.5, 0.85, 1.2], [600e6, 700e6]),
    ([0.5, 0.5, 1.2], [600e6, 600e6, 800e6]),
    ([0.5, 0.85, 1.2], [600e6, "fast", 800e6]),
    (None, [600e6, 700e6, 800e6]),
])
def test_fit_tuning_refuses_bad_points(vctrl, freq):
    with pytest.raises(ValueError):
        measure.fit_tuning(vctrl, freq, 0.85)


# wrdata files

def test_vectors_reads_wrdata_file():
    columns = spice.vectors(CASES / "vectors_good.txt")
    assert set(columns) == {"time", "v(ref)", "v(fb)"}
    assert len(columns["time"]) == 21
    assert columns["time"][-1] == pytest.approx(3.75e-9)
    assert measure.crossings(columns["time"], columns["v(fb)"], 0.9) == pytest.approx([0.5e-9, 2.5e-9])
    assert measure.crossings(columns["time"], columns["v(fb)"], 0.9, rising=False) == pytest.approx([1.5e-9, 3.5e-9])
    assert measure.frequency(columns["time"], columns["v(fb)"], 0.9) == pytest.approx(500e6)


@pytest.mark.parametrize("name", ["vectors_no_header.txt", "vectors_garbled.txt"])
def test_vectors_refuses_bad_file(name):
    with pytest.raises(spice.SimulationError):
        spice.vectors(CASES / name)


# ring start-up after release

def starting_ring(time, release, delay, final_hz, slope_s=5e-9, antiphase=True):
    """Rails whose frequency rises from half of final_hz towards it with time constant slope_s,
    starting `delay` after release; the second rail half a period behind when antiphase."""
    after = np.clip(time - release - delay, 0, None)
    frequency = final_hz * (1 - 0.5 * np.exp(-after / slope_s))
    phase = np.cumsum(np.concatenate(([0.0], np.diff(time) * frequency[1:])))
    phase = np.where(time > release + delay, phase - np.interp(release + delay, time, phase), 0)
    first = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    second = 0.9 + 0.9 * np.sin(2 * np.pi * (phase + (0.5 if antiphase else 0.0)))
    return first, second


def test_ring_start_known_settling():
    # the period error falls below 1 % once 0.5 exp(-t/5 ns) < 0.01, 19.6 ns after the oscillation begins
    time = np.linspace(0, 120e-9, 240001)
    first, second = starting_ring(time, 2e-9, 3e-9, 600e6)
    start, final = measure.ring_start(time, first, second, 0.9, 2e-9)
    assert final == pytest.approx(600e6, rel=1e-3)
    assert start == pytest.approx(3e-9 + 19.6e-9, abs=2e-9)


def test_ring_start_scales_with_settling():
    time = np.linspace(0, 160e-9, 320001)
    first, second = starting_ring(time, 2e-9, 3e-9, 600e6, slope_s=10e-9)
    start, _ = measure.ring_start(time, first, second, 0.9, 2e-9)
    assert start == pytest.approx(3e-9 + 39.1e-9, abs=3e-9)


def test_ring_start_refuses_ring_that_never_settles():
    time = np.linspace(0, 60e-9, 120001)
    first, second = starting_ring(time, 2e-9, 3e-9, 600e6, slope_s=40e-9)
    with pytest.raises(ValueError, match="not settled"):
        measure.ring_start(time, first, second, 0.9, 2e-9)


def test_ring_start_refuses_rails_in_phase():
    time = np.linspace(0, 120e-9, 240001)
    first, second = starting_ring(time, 2e-9, 3e-9, 600e6, antiphase=False)
    with pytest.raises(ValueError, match="common mode"):
        measure.ring_start(time, first, second, 0.9, 2e-9)


def test_ring_start_refuses_held_ring():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError, match="does not run"):
        measure.ring_start(time, np.zeros_like(time), np.full_like(time, 1.8), 0.9, 2e-9)


@pytest.mark.parametrize("missing", ["time", "first", "second", "release"])
def test_ring_start_refuses_missing_input(missing):
    time = np.linspace(0, 120e-9, 240001)
    first, second = starting_ring(time, 2e-9, 3e-9, 600e6)
    values = {"time": time, "first": first, "second": second, "release": 2e-9} | {missing: None}
    with pytest.raises(ValueError):
        measure.ring_start(values["time"], values["first"], values["second"], 0.9, values["release"])


def settling_ring(final, step, tau, stop=110e-9):
    """A 0..1.8 V ring output whose frequency approaches `final` as final - step*exp(-t/tau)."""
    time = np.arange(0, stop, 2e-12)
    rate = final - step * np.exp(-time / tau)
    phase = np.cumsum(rate) * 2e-12
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


BOUNDS = (40e-9, 60e-9, 80e-9, 100e-9)


def test_settled_frequency_of_an_exponential_approach_from_either_side():
    for step in (8e6, -8e6):
        time, wave = settling_ring(800e6, step, 25e-9)
        found = measure.settled_frequency(time, wave, 0.9, BOUNDS)
        assert found == pytest.approx(800e6, abs=0.02e6)
        last = measure.frequency(time, wave, 0.9, 80e-9, 100e-9)
        assert abs(found - 800e6) < abs(last - 800e6) / 5


def test_settled_frequency_of_a_steady_ring_is_its_frequency():
    time, wave = settling_ring(700e6, 0.0, 25e-9)
    assert measure.settled_frequency(time, wave, 0.9, BOUNDS) == pytest.approx(700e6, rel=1e-5)


def test_settled_frequency_keeps_the_last_window_where_the_means_turn():
    time, wave = settling_ring(800e6, 8e6, 25e-9)
    turned = np.where(time < 80e-9, wave, np.sin(2 * np.pi * 790e6 * time) * 0.9 + 0.9)
    last = measure.frequency(time, turned, 0.9, 80e-9, 100e-9)
    assert measure.settled_frequency(time, turned, 0.9, BOUNDS) == pytest.approx(last)


def test_settled_frequency_refuses_bad_bounds_and_a_stopped_ring():
    time, wave = settling_ring(800e6, 8e6, 25e-9)
    with pytest.raises(ValueError):
        measure.settled_frequency(time, wave, 0.9, (40e-9, 80e-9, 60e-9, 100e-9))
    with pytest.raises(ValueError):
        measure.settled_frequency(time, wave, 0.9, BOUNDS[:3])
    with pytest.raises(ValueError):
        measure.settled_frequency(time, np.where(time < 70e-9, wave, 0.0), 0.9, BOUNDS)


def test_window_gains_of_a_known_quadratic():
    f0, slope, curve, vmid = 700e6, 0.8, -0.3, 0.85
    points = [0.5, vmid, 1.2]
    freq = [f0 * (1 + slope * (v - vmid) + curve * (v - vmid) ** 2) for v in points]
    chords_and_ends = measure.window_gains(points, freq, vmid, (0.5, 1.2))
    low_chord = (freq[1] - freq[0]) / (vmid - 0.5) / ((freq[0] + freq[1]) / 2)
    assert chords_and_ends[0] == pytest.approx(low_chord, rel=1e-9)
    low_end = (slope + 2 * curve * (0.5 - vmid)) / (freq[0] / f0)
    high_end = (slope + 2 * curve * (1.2 - vmid)) / (freq[2] / f0)
    assert chords_and_ends[2] == pytest.approx(low_end, rel=1e-9)
    assert chords_and_ends[3] == pytest.approx(high_end, rel=1e-9)
    # the curve bends down, so the high end tunes less than the low end
    assert chords_and_ends[3] < chords_and_ends[2]


def test_window_gains_keep_their_sign_and_scale():
    points, vmid = [0.5, 0.85, 1.2], 0.85
    rising = measure.window_gains(points, [600e6, 700e6, 800e6], vmid, (0.5, 1.2))
    falling = measure.window_gains(points, [800e6, 700e6, 600e6], vmid, (0.5, 1.2))
    assert all(value > 0 for value in rising) and all(value < 0 for value in falling)
    steeper = measure.window_gains(points, [500e6, 700e6, 900e6], vmid, (0.5, 1.2))
    assert steeper[0] == pytest.approx(200e6 / 0.35 / 600e6, rel=1e-9)
    assert steeper[0] > 1.9 * rising[0]


def test_window_gains_refuse_bad_input():
    with pytest.raises(ValueError):
        measure.window_gains([0.5, 0.85], [600e6, 700e6], 0.85, (0.5, 1.2))
    with pytest.raises(ValueError):
        measure.window_gains([1.2, 0.85, 0.5], [800e6, 700e6, 600e6], 0.85, (0.5, 1.2))
    with pytest.raises(ValueError):
        measure.window_gains([0.5, 0.85, 1.2], [600e6, float("nan"), 800e6], 0.85, (0.5, 1.2))
    with pytest.raises(ValueError):
        measure.window_gains([0.5, 0.85, 1.2], None, 0.85, (0.5, 1.2))
