import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import characterise  # noqa: E402


def test_drift_slope_from_the_temperature_ends_in_either_order():
    # +2 % at 125 C and -1.3 % at -40 C: 3.3 % over 165 degrees
    forward = {-40: -1.3, 27: 0.0, 125: 2.0}
    backward = dict(reversed(list(forward.items())))
    for drift in (forward, backward):
        assert characterise.drift_slope(drift) == pytest.approx(2e-4)


def test_drift_slope_keeps_its_sign():
    assert characterise.drift_slope({-40: 1.65, 125: -1.65}) == pytest.approx(-2e-4)


def test_drift_slope_needs_two_temperatures():
    with pytest.raises(ValueError):
        characterise.drift_slope({27: 0.5})
    with pytest.raises(ValueError):
        characterise.drift_slope({})


def test_start_up_takes_the_later_reference_in_either_order():
    later_vtoi = characterise.start_up(2.0, 800.0, 1200.0, 300.0)
    later_bias = characterise.start_up(2.0, 1200.0, 800.0, 300.0)
    for found in (later_vtoi, later_bias):
        assert found["bias_startup_s"] == pytest.approx(1.2e-6)
        assert found["ring_startup_s"] == pytest.approx(2e-9)
        assert found["preset_settle_s"] == pytest.approx(3e-7)


def held(low, high):
    """Held node voltages: n0 to n3 at low, n4 to n7 at high."""
    return {f"held_n{index}": (low if index < 4 else high) for index in range(8)}


def test_held_nodes_at_their_rails_read_zero():
    assert characterise.held_node_pct(held(0.0, 1.8), 1.8) == pytest.approx(0.0)


def test_held_node_distance_from_its_own_rail():
    figures = held(0.09, 1.8)
    assert characterise.held_node_pct(figures, 1.8) == pytest.approx(5.0)
    # a node held high that sags to 0.75 V is 1.05 V from vdd
    figures["held_n4"] = 0.75
    assert characterise.held_node_pct(figures, 1.8) == pytest.approx(100 * 1.05 / 1.8)


def test_held_node_worst_in_either_half():
    low_worst = held(0.0, 1.8) | {"held_n2": 0.36, "held_n6": 1.62}
    high_worst = held(0.0, 1.8) | {"held_n2": 0.18, "held_n6": 1.44}
    assert characterise.held_node_pct(low_worst, 1.8) == pytest.approx(20.0)
    assert characterise.held_node_pct(high_worst, 1.8) == pytest.approx(20.0)


def test_held_nodes_swapped_halves_read_full_supply():
    assert characterise.held_node_pct(held(1.8, 0.0), 1.8) == pytest.approx(100.0)


def test_held_node_missing_fails():
    figures = held(0.0, 1.8)
    del figures["held_n7"]
    with pytest.raises(KeyError):
        characterise.held_node_pct(figures, 1.8)


def two_slot_edges(before_hz, after_hz):
    """Rising edges through both slots of a two-slot run of the middle band, at one frequency
    before the second slot begins and another after it."""
    sequence = [characterise.MIDDLE_CODE] * 2
    (first, second), end = characterise.slot_starts(sequence)
    edges = list(first + 1e-12 + np.arange(0, second - first, 1 / before_hz))
    edges += list(second + 1e-12 + np.arange(0, end - second, 1 / after_hz))
    return edges, sequence


def test_step_response_known_step():
    edges, sequence = two_slot_edges(700e6, 707e6)
    assert characterise.step_response_pct(edges, sequence) == pytest.approx(1.0, abs=1e-6)


def test_step_response_keeps_its_sign_both_ways():
    slower, sequence = two_slot_edges(707e6, 700e6)
    assert characterise.step_response_pct(slower, sequence) == pytest.approx(100 * (700 / 707 - 1), abs=1e-6)
    faster, _ = two_slot_edges(700e6, 1400e6)
    assert characterise.step_response_pct(faster, sequence) == pytest.approx(100.0, abs=1e-6)


def test_step_response_needs_edges_in_both_slots():
    edges, sequence = two_slot_edges(700e6, 707e6)
    (_, second), _ = characterise.slot_starts(sequence)
    with pytest.raises(ValueError):
        characterise.step_response_pct([edge for edge in edges if edge < second], sequence)
    with pytest.raises(ValueError):
        characterise.step_response_pct(edges, [characterise.MIDDLE_CODE])
