import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 1.8
FREF = 50e6


def square(rising, width, time, edge=20e-12):
    """A 0..VDD pulse train with the given rising edges, sampled on time."""
    value = np.zeros_like(time)
    for start in rising:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        value += up - down
    return VDD * value


def grid(stop, step=10e-12):
    return np.arange(0, stop, step)


def settling_case(tau=0.3e-6, initial=2e-9, stop=3e-6, fb_rate=FREF):
    time = grid(stop, 20e-12)
    ref_edges = np.arange(5e-9, stop - 10e-9, 1 / FREF)
    fb_edges = [5e-9 + k / fb_rate + initial * math.exp(-(k / FREF) / tau) for k in range(len(ref_edges))]
    fb_edges = [edge for edge in fb_edges if edge < stop - 10e-9]
    return time, square(ref_edges, 10e-9, time), square(fb_edges, 5e-9, time)


def test_settling_lock_time_and_sign():
    time, ref, fb = settling_case()
    locked, figures = measure.settling(time, ref, fb, VDD / 2, FREF, 0.3e-9, 1e-3, 1e-6)
    assert locked
    expected = 0.3e-6 * math.log(2 / 0.3)
    assert abs(figures["lock_time_s"] - expected) < 25e-9
    assert 0 < figures["mean_phase_error_s"] < 1e-12


def test_settling_slower_decay_doubles_the_lock_time():
    time, ref, fb = settling_case(tau=0.6e-6)
    _, figures = measure.settling(time, ref, fb, VDD / 2, FREF, 0.3e-9, 1e-3, 1e-6)
    assert abs(figures["lock_time_s"] - 0.6e-6 * math.log(2 / 0.3)) < 25e-9


def test_settling_early_fb_gives_a_negative_error():
    time, ref, fb = settling_case(initial=-2e-9, tau=10e-6)
    locked, figures = measure.settling(time, ref, fb, VDD / 2, FREF, 0.3e-9, 1e-3, 1e-6)
    assert not locked
    assert figures["mean_phase_error_s"] < -1e-9


def test_settling_off_frequency_is_not_locked():
    time, ref, fb = settling_case(fb_rate=FREF * 1.002)
    locked, figures = measure.settling(time, ref, fb, VDD / 2, FREF, 0.3e-9, 1e-3, 1e-6)
    assert not locked


def test_settling_refuses_a_short_or_missing_run():
    time, ref, fb = settling_case(stop=0.8e-6)
    with pytest.raises(ValueError):
        measure.settling(time, ref, fb, VDD / 2, FREF, 0.3e-9, 1e-3, 1e-6)
    with pytest.raises(ValueError):
        measure.settling(time, ref, None, VDD / 2, FREF, 0.3e-9, 1e-3, 1e-6)
    with pytest.raises(ValueError):
        measure.settling(time, ref, ["x"] * len(time), VDD / 2, FREF, 0.3e-9, 1e-3, 1e-6)


def locked_case(ratio=16, late=100e-12, swap=False, cycles=10, offset=0.0):
    """late: one error for every cycle, or one a cycle; offset: extra width of every up pulse."""
    stop = (cycles + 2) / FREF
    time = grid(stop, 1e-12)
    ref_edges = 2e-9 + np.arange(cycles + 1) / FREF
    fb_edges = ref_edges + np.broadcast_to(late, ref_edges.shape)
    ring_period = 1 / (FREF * ratio)
    ring_edges = np.arange(ref_edges[0] - 1e-9 + fb_edges[0] - ref_edges[0], stop - 1e-9, ring_period)
    # both pulses end one reset delay after the later edge
    reset = 0.4e-9
    finish = np.maximum(ref_edges, fb_edges) + reset
    up = pulses(ref_edges, finish + offset, time)
    down = pulses(fb_edges, finish, time)
    if swap:
        up, down = down, up
    ring = square(ring_edges, ring_period / 2, time)
    return time, square(ref_edges, 10e-9, time), pulses(fb_edges, fb_edges + 5e-9, time), ring, up, down, ref_edges[0]


def pulses(rises, falls, time, edge=20e-12):
    """Pulses of their own widths, with square's edges."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    return VDD * value


def test_locked_cycles_count_and_sign():
    time, ref, fb, ring, up, down, start = locked_case()
    found = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
    assert set(found["counts"]) == {16}
    assert found["right_sign"] and found["judged"] >= 9


def test_locked_cycles_catches_a_wrong_count():
    time, ref, fb, ring, up, down, start = locked_case(ratio=15)
    found = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
    assert set(found["counts"]) == {15}


def test_locked_cycles_catches_a_swapped_correction():
    time, ref, fb, ring, up, down, start = locked_case(swap=True)
    assert not measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)["right_sign"]


def test_locked_cycles_early_fb_asks_for_down():
    time, ref, fb, ring, up, down, start = locked_case(late=-100e-12)
    found = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
    assert found["right_sign"] and found["mean_phase_error_s"] < 0


def test_locked_cycles_refuses_a_missing_wave():
    time, ref, fb, ring, up, down, start = locked_case()
    with pytest.raises(ValueError):
        measure.locked_cycles(time, ref, fb, None, up, down, VDD / 2, start, 10, FREF)


def test_average_power():
    time = grid(100e-9)
    assert measure.average_power(time, np.full_like(time, -1e-3), 1.8, 10e-9, 90e-9) == pytest.approx(1.8e-3, rel=1e-6)
    assert measure.average_power(time, np.full_like(time, -2e-3), 1.8, 10e-9, 90e-9) == pytest.approx(3.6e-3, rel=1e-6)
    with pytest.raises(ValueError):
        measure.average_power(time, np.full_like(time, -1e-3), 1.8, 200e-9, 300e-9)


def test_pulse_width():
    time = grid(50e-9)
    wave = square([10e-9], 3e-9, time)
    assert measure.pulse_width(time, wave, VDD / 2, 5e-9, 20e-9) == pytest.approx(3e-9, abs=20e-12)
    with pytest.raises(ValueError):
        measure.pulse_width(time, wave, VDD / 2, 20e-9, 5e-9)


def test_settled_error_finds_the_asymptote_and_its_sign():
    edges = np.arange(400) / FREF
    for final in (35e-12, -35e-12):
        errors = final + 1.5e-9 * np.exp(-edges / 0.9e-6)
        found, tau = measure.settled_error(edges, errors, 1e-6)
        assert found == pytest.approx(final, abs=2e-12)
        assert tau == pytest.approx(0.9e-6, rel=0.05)


def test_settled_error_between_grid_points():
    # a tail like ss's, 30 ps off at the run's end; a 200-point grid alone is 2 ps and 1.5 % out
    edges = np.arange(251) / FREF
    for final in (-25.6e-12, 25.6e-12):
        errors = final - np.sign(final) * 30e-12 * np.exp((edges[-1] - edges) / 1.095e-6)
        found, tau = measure.settled_error(edges, errors, edges[-1] - 3e-6)
        assert found == pytest.approx(final, abs=0.05e-12)
        assert tau == pytest.approx(1.095e-6, rel=5e-4)


def test_settled_error_tells_a_doubled_offset():
    edges = np.arange(400) / FREF
    one, _ = measure.settled_error(edges, 30e-12 + 1e-9 * np.exp(-edges / 0.5e-6), 1e-6)
    two, _ = measure.settled_error(edges, 60e-12 + 1e-9 * np.exp(-edges / 0.5e-6), 1e-6)
    assert two == pytest.approx(2 * one, rel=0.1)


def test_settled_error_refuses_short_or_garbled_input():
    edges = np.arange(400) / FREF
    with pytest.raises(ValueError):
        measure.settled_error(edges, np.zeros(400), 7.9e-6)
    with pytest.raises(ValueError):
        measure.settled_error(edges, np.zeros(399), 0)
    with pytest.raises(ValueError):
        measure.settled_error(edges, [math.nan] * 400, 0)
    with pytest.raises(ValueError):
        measure.settled_error(edges[::-1], np.zeros(400), 0)
    with pytest.raises(ValueError):
        measure.settled_error(edges, np.zeros(400), None)


def supply_case(swing=-0.6e-9, recover=0.4e-6, wide_cycles=(20, 27), stop=3.2e-6, step=1e-6):
    """ref at 50 MHz; fb 30 ps late until the step, then late by `swing` decaying with `recover`;
    wide high over the reference cycles numbered in wide_cycles (from the step, end exclusive)."""
    time = grid(stop, 20e-12)
    ref_edges = np.arange(5e-9, stop - 10e-9, 1 / FREF)
    delays = np.where(ref_edges < step, 30e-12, 30e-12 + swing * np.exp(-np.maximum(ref_edges - step, 0) / recover))
    first = int(np.searchsorted(ref_edges, step))
    wide_edges = ref_edges[first + wide_cycles[0]:first + wide_cycles[1]]
    wide = square(wide_edges, 1 / FREF - 0.1e-9, time) if len(wide_edges) else np.zeros_like(time)
    return time, square(ref_edges, 10e-9, time), square(ref_edges + delays, 5e-9, time), wide


def test_supply_step_response_known_swing_and_wide_run():
    time, ref, fb, wide = supply_case()
    found = measure.supply_step_response(time, ref, fb, wide, VDD / 2, 1e-6, 2e-6, FREF)
    assert abs(found["before_s"] - 30e-12) < 2e-12
    assert abs(found["peak_s"] - (30e-12 - 0.6e-9)) < 20e-12
    # 2 us after the step the swing has decayed to 0.6 ns times e^-5
    assert abs(found["late_s"] - abs(30e-12 - 0.6e-9 * math.exp(-5))) < 3e-12
    assert found["wide_cycles"] == 7


def test_supply_step_response_sign_and_slower_recovery():
    time, ref, fb, wide = supply_case(swing=0.6e-9, recover=0.8e-6, wide_cycles=(3, 17))
    found = measure.supply_step_response(time, ref, fb, wide, VDD / 2, 1e-6, 2e-6, FREF)
    assert abs(found["peak_s"] - 0.63e-9) < 20e-12
    assert abs(found["late_s"] - (30e-12 + 0.6e-9 * math.exp(-2.5))) < 3e-12
    assert found["wide_cycles"] == 14


def test_supply_step_response_takes_the_longest_run():
    time, ref, fb, _ = supply_case()
    first = measure.crossings(time, square(np.arange(5e-9, 3.19e-6, 1 / FREF), 10e-9, time), VDD / 2)
    after = first[first >= 1e-6]
    wide = square(np.concatenate([after[2:5], after[10:18]]), 1 / FREF - 0.1e-9, time)
    found = measure.supply_step_response(time, ref, fb, wide, VDD / 2, 1e-6, 2e-6, FREF)
    assert found["wide_cycles"] == 8
    wide = square(np.concatenate([after[2:10], after[20:23]]), 1 / FREF - 0.1e-9, time)
    found = measure.supply_step_response(time, ref, fb, wide, VDD / 2, 1e-6, 2e-6, FREF)
    assert found["wide_cycles"] == 8


def test_supply_step_response_refuses_a_short_or_missing_run():
    time, ref, fb, wide = supply_case(stop=2.5e-6)
    with pytest.raises(ValueError):
        measure.supply_step_response(time, ref, fb, wide, VDD / 2, 1e-6, 2e-6, FREF)
    time, ref, fb, wide = supply_case()
    with pytest.raises(ValueError):
        measure.supply_step_response(time, ref, fb, None, VDD / 2, 1e-6, 2e-6, FREF)
    with pytest.raises(ValueError):
        measure.supply_step_response(time, ref, fb[:-5], wide, VDD / 2, 1e-6, 2e-6, FREF)


def test_locked_cycles_list_every_error():
    time, ref, fb, ring, up, down, start = locked_case(late=np.linspace(10e-12, -60e-12, 11))
    found = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
    assert len(found["errors"]) == 10
    assert found["errors"][0] == pytest.approx(10e-12, abs=1e-12)
    assert found["errors"][9] == pytest.approx(-53e-12, abs=1e-12)


def test_locked_cycles_small_errors_pass_on_their_slope_despite_a_width_offset():
    # an 8 ps wider up pulse turns the net pulse of a -6 ps error positive, yet the net still
    # follows the error at a slope of 1
    time, ref, fb, ring, up, down, start = locked_case(late=np.linspace(10e-12, -10e-12, 11), offset=8e-12)
    found = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
    assert found["judged"] == 0
    assert found["slope"] == pytest.approx(1.0, abs=0.15)
    assert found["right_sign"]


def test_locked_cycles_small_errors_swapped_fail_on_their_slope():
    time, ref, fb, ring, up, down, start = locked_case(late=np.linspace(10e-12, -10e-12, 11), swap=True)
    found = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
    assert found["slope"] == pytest.approx(-1.0, abs=0.15)
    assert not found["right_sign"]


def test_locked_cycles_drift_either_way_keeps_the_slope():
    for lates in (np.linspace(10e-12, -60e-12, 11), np.linspace(-10e-12, 60e-12, 11)):
        time, ref, fb, ring, up, down, start = locked_case(late=lates)
        found = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
        assert found["right_sign"] and found["judged"] >= 4
        assert found["slope"] == pytest.approx(1.0, abs=0.1)


def test_locked_cycles_constant_small_error_is_not_judged():
    time, ref, fb, ring, up, down, start = locked_case(late=3e-12)
    found = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
    assert found["judged"] == 0 and found["slope"] is None
    assert not found["right_sign"]


def test_locked_cycles_one_wrong_large_cycle_fails():
    lates = np.full(11, 5e-12)
    lates[4] = -40e-12
    time, ref, fb, ring, up, down, start = locked_case(late=lates)
    right = measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)
    assert right["right_sign"] and right["judged"] == 1
    time, ref, fb, ring, up, down, start = locked_case(late=lates, swap=True)
    assert not measure.locked_cycles(time, ref, fb, ring, up, down, VDD / 2, start, 10, FREF)["right_sign"]
