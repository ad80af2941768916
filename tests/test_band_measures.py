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
    value = np.zeros_like(time)
    for start in rising:
        value += np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1)
    return VDD * value


# slot frequencies

def test_slot_frequencies_known_answer():
    edges = np.concatenate([np.arange(0, 8e-9, 1e-9), np.arange(8e-9, 16e-9, 2e-9)])
    found = measure.slot_frequencies(edges, [0.5e-9, 8.5e-9], [7.9e-9, 15.9e-9])
    assert found[0] == pytest.approx(1e9, rel=1e-9)
    assert found[1] == pytest.approx(0.5e9, rel=1e-9)


def test_slot_frequencies_needs_two_edges():
    with pytest.raises(ValueError):
        measure.slot_frequencies([1e-9, 5e-9], [0.0, 4e-9], [3e-9, 6e-9])


def test_slot_frequencies_refuses_bad_slots():
    with pytest.raises(ValueError):
        measure.slot_frequencies([1e-9, 2e-9, 3e-9], [2e-9], [1e-9])
    with pytest.raises(ValueError):
        measure.slot_frequencies([3e-9, 2e-9], [0.0], [4e-9])
    with pytest.raises(ValueError):
        measure.slot_frequencies(None, [0.0], [4e-9])


# steps and bank

def test_largest_step_both_orders():
    assert measure.largest_step([110, 100, 95]) == pytest.approx(0.10)
    assert measure.largest_step([104.5, 95, 90]) == pytest.approx(0.10)
    with pytest.raises(ValueError):
        measure.largest_step([100, -1])


def bank(unit=0.04, slip=None, width=5):
    """f = 1 / (1 + unit code), with an optional extra capacitance at one code."""
    codes = {0, max(range(2 ** width)), *(1 << bit for bit in range(width)), *((1 << bit) - 1 for bit in range(width))}
    found = {}
    for code in codes:
        capacitance = 1 + unit * code + (slip.get(code, 0) if slip else 0)
        found[code] = 1e9 / capacitance
    return found


def test_bank_figures_ideal_bank():
    figures = measure.bank_figures(bank(), 5)
    assert figures["bank_monotonic"] == 1
    assert figures["bank_weight_error_pct"] == pytest.approx(0, abs=1e-9)
    # the largest step is the first one, 1 + unit
    assert figures["bank_step_max_pct"] == pytest.approx(4.0, rel=1e-6)


def test_bank_figures_catch_a_slip():
    # bit 4's capacitance on one of eight nodes wired to bit 3: code 15 holds 2 units more, 16 two less
    figures = measure.bank_figures(bank(slip={15: 0.08, 16: -0.08, 8: 0.08}), 5)
    assert figures["bank_monotonic"] == 0
    assert figures["bank_weight_error_pct"] > 10


def test_bank_figures_refuse_missing_code():
    found = bank()
    del found[16]
    with pytest.raises(ValueError):
        measure.bank_figures(found, 5)
    with pytest.raises(ValueError):
        measure.bank_figures(bank() | {3: float("nan")}, 5)


def test_bank_table_recovers_a_linear_bank():
    table = measure.bank_table({0: 1e9, 16: 1e9 / 1.64, 31: 1e9 / (1 + 0.04 * 31)}, 31)
    assert table[8] == pytest.approx(1e9 / 1.32, rel=1e-9)
    assert len(table) == 32
    with pytest.raises(ValueError):
        measure.bank_table({0: 1e9}, 31)
    with pytest.raises(ValueError):
        measure.bank_table({0: 1e9, 31: 2e9}, 31)


# flag threshold

def test_flag_threshold_both_orders():
    pairs = [(0.2, False), (0.3, False), (0.4, True), (0.5, True)]
    assert measure.flag_threshold(pairs) == (pytest.approx(0.35), True)
    assert measure.flag_threshold(list(reversed(pairs))) == (pytest.approx(0.35), True)
    threshold, monotonic = measure.flag_threshold([(0.2, True), (0.3, False), (0.4, True)])
    assert not monotonic and math.isnan(threshold)
    with pytest.raises(ValueError):
        measure.flag_threshold([])


def test_threshold_span_both_orders():
    values = [330.0, 410.0, 450.0, 370.0]
    assert measure.threshold_span(values) == (330.0, 450.0)
    assert measure.threshold_span(list(reversed(values))) == (330.0, 450.0)


def test_threshold_span_nan_anywhere():
    for values in ([math.nan, 330.0, 450.0], [330.0, 450.0, math.nan]):
        low, high = measure.threshold_span(values)
        assert math.isnan(low) and math.isnan(high)


def test_threshold_span_refuses_garbled_input():
    for bad in ([], "330", [330.0, "wide"], [330.0, None]):
        with pytest.raises(ValueError):
            measure.threshold_span(bad)


# band search

def test_search_band_centres_on_the_target():
    table = {code: 1e9 / (1 + 0.05 * code) for code in range(32)}
    code = measure.search_band(table, 600e6)
    assert abs(table[code] - 600e6) <= min(abs(table[other] - 600e6) for other in range(32)) + 1
    # a target above the fastest band stays at code 0, below the slowest at 31
    assert measure.search_band(table, 2e9) == 0
    assert measure.search_band(table, 1e8) == 31


def test_search_band_refuses_a_gap():
    with pytest.raises(ValueError):
        measure.search_band({0: 1e9, 1: 0.9e9, 3: 0.8e9}, 0.85e9)



def linear_bank(code):
    return 1e9 / (1 + 0.04 * code)


def test_bank_filled_keeps_measured_codes_and_fills_on_one_over_f():
    measured = {0: linear_bank(0), 16: linear_bank(16) * 1.01, 31: linear_bank(31)}
    table = measure.bank_filled(measured, 31)
    assert sorted(table) == list(range(32))
    assert table[16] == measured[16]
    # 1/f halfway between codes 0 and 16, and a quarter of the way from 16 to 31 is not halfway
    assert 1 / table[8] == pytest.approx((1 / measured[0] + 1 / measured[16]) / 2, rel=1e-12)
    assert 1 / table[20] == pytest.approx(1 / measured[16] + 4 / 15 * (1 / measured[31] - 1 / measured[16]), rel=1e-12)
    assert all(table[code] > table[code + 1] for code in range(31))


def test_bank_filled_refuses_an_unordered_or_incomplete_bank():
    with pytest.raises(ValueError):
        measure.bank_filled({0: 1e9, 16: 0.5e9, 20: 0.6e9, 31: 0.4e9}, 31)
    with pytest.raises(ValueError):
        measure.bank_filled({0: 1e9, 16: 0.6e9}, 31)
    with pytest.raises(ValueError):
        measure.bank_filled({16: 0.6e9, 31: 0.4e9}, 31)
    with pytest.raises(ValueError):
        measure.bank_filled({0: 1e9, 16: None, 31: 0.4e9}, 31)
    with pytest.raises(ValueError):
        measure.bank_filled({0: 1e9, 16: -0.6e9, 31: 0.4e9}, 31)


def test_deciding_codes_bracket_the_target():
    table = {code: linear_bank(code) for code in range(32)}
    # 600 MHz lies between codes 16 (609.8 MHz) and 17 (595.2 MHz)
    assert measure.deciding_codes(table, 600e6) == [16, 17]
    assert measure.search_band(table, 600e6) in (16, 17)
    assert measure.deciding_codes(table, 800e6) == [6, 7]
    # above the fastest band the search stays at 0 and compares 1, below the slowest it ends at 31
    assert measure.deciding_codes(table, 2e9) == [0, 1]
    assert measure.deciding_codes(table, 1e8) == [31]
    with pytest.raises(ValueError):
        measure.deciding_codes(table, None)
    with pytest.raises(ValueError):
        measure.deciding_codes({}, 600e6)

def test_vctrl_for_linear_and_quadratic():
    assert measure.vctrl_for((600e6, 0.5, 0.0), 0.85, 630e6) == pytest.approx(0.95)
    assert measure.vctrl_for((600e6, 0.5, 0.0), 0.85, 570e6) == pytest.approx(0.75)
    v = measure.vctrl_for((600e6, 0.5, -0.1), 0.85, 660e6)
    x = v - 0.85
    assert 600e6 * (1 + 0.5 * x - 0.1 * x * x) == pytest.approx(660e6)
    with pytest.raises(ValueError):
        measure.vctrl_for((600e6, 0.0, 0.0), 0.85, 630e6)


# phase errors on fb edges and the detector's verdict

def test_fb_phase_errors_keep_fb_times_when_fb_runs_fast():
    time = np.arange(0, 400e-9, 10e-12)
    ref = square(np.arange(5e-9, 390e-9, 20e-9), 10e-9, time)
    fb_edges = 5.5e-9 + np.arange(0, 19) * 19.5e-9
    fb = square(fb_edges, 5e-9, time)
    edges, errors = measure.fb_phase_errors(time, ref, fb, VDD / 2)
    assert np.all(np.diff(edges) > 0)
    assert errors[0] == pytest.approx(0.5e-9, abs=2e-12)
    # fb early gives a negative error
    assert errors[5] == pytest.approx(0.5e-9 - 5 * 0.5e-9, abs=2e-12)


def test_detector_lock_needs_assertion_held_and_frequency():
    time = np.arange(0, 4e-6, 50e-12)
    ref = square(np.arange(5e-9, 4e-6 - 20e-9, 20e-9), 10e-9, time)
    lock = np.where(time > 2e-6, VDD, 0.0)
    found = measure.detector_lock(time, ref, ref, lock, VDD / 2, FREF, 1e-3, 1e-6)
    assert found["locked"] and found["assert_s"] == pytest.approx(2e-6, abs=1e-10)
    # dropped again before the end
    dropped = np.where((time > 2e-6) & (time < 3.5e-6), VDD, 0.0)
    assert not measure.detector_lock(time, ref, ref, dropped, VDD / 2, FREF, 1e-3, 1e-6)["locked"]
    # asserted too late to hold 1 us
    late = np.where(time > 3.5e-6, VDD, 0.0)
    assert not measure.detector_lock(time, ref, ref, late, VDD / 2, FREF, 1e-3, 1e-6)["locked"]
    # fb at twice the frequency
    fast = square(np.arange(5e-9, 4e-6 - 20e-9, 10e-9), 5e-9, time)
    assert not measure.detector_lock(time, ref, fast, lock, VDD / 2, FREF, 1e-3, 1e-6)["locked"]
    with pytest.raises(ValueError):
        measure.detector_lock(time, ref, ref, lock[:-5], VDD / 2, FREF, 1e-3, 1e-6)


def test_response_difference_known_answer_and_order():
    edges = np.arange(0, 2e-6, 20e-9)
    errors = 2e-9 * np.exp(-edges / 0.5e-6)
    model = errors + 0.2e-9 * (edges > 1e-6)
    assert measure.response_difference_pct(edges, errors, edges, model, 2e-9) == pytest.approx(10)
    assert measure.response_difference_pct(edges, model, edges, errors, 2e-9) == pytest.approx(10)
    assert measure.response_difference_pct(edges, errors, edges, errors, 2e-9) == pytest.approx(0)
    with pytest.raises(ValueError):
        measure.response_difference_pct(edges, errors, edges[:5], errors[:5], 2e-9)
    with pytest.raises(ValueError):
        measure.response_difference_pct(edges, errors, edges, model, 0)


def test_settled_level_ignores_the_start():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time < 50e-9, 0.2, 0.808)
    assert measure.settled_level(time, value, 50e-9) == pytest.approx(0.808, abs=1e-9)
    assert measure.settled_level(time, value, 0.0) == pytest.approx(0.505, abs=0.01)


def test_settled_level_weights_by_time():
    time = [0.0, 1.0, 1.1, 4.0]
    value = [0.0, 0.0, 1.0, 1.0]
    assert measure.settled_level(time, value, 1.0) == pytest.approx((0.05 + 2.9) / 3.0)


@pytest.mark.parametrize("time, value, start", [
    ([0.0, 1.0], [0.5, 0.5], 2.0),
    ([0.0, 1.0, 2.0], [0.5, float("nan"), 0.5], 0.0),
    ([0.0, 1.0, 2.0], [0.5, 0.5], 0.0),
    ([0.0, 1.0, 2.0], [0.5, 0.5, 0.5], "late"),
    (None, [0.5, 0.5], 0.0),
])
def test_settled_level_refuses_bad_input(time, value, start):
    with pytest.raises(ValueError):
        measure.settled_level(time, value, start)
