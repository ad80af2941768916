import sys
from pathlib import Path
from types import SimpleNamespace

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


def test_drift_window_is_a_drift_runs_slot():
    # a drift run releases at 2 ns and reads the middle band from 62.5 to 72 ns
    start, stop = characterise.drift_window(characterise.RELEASE, 100e-9)
    assert start == pytest.approx(62.5e-9)
    assert stop == pytest.approx(72e-9)


def test_drift_window_moves_with_the_release():
    start, stop = characterise.drift_window(30e-9, 110e-9)
    assert start == pytest.approx(90.5e-9)
    assert stop == pytest.approx(100e-9)


def test_drift_window_needs_the_run_to_last():
    with pytest.raises(ValueError):
        characterise.drift_window(30e-9, 99e-9)


def write_start_run(path, window_hz, other_hz, columns=("v(n0)", "v(n4)", "v(p0)")):
    """A ring_start wrdata file: p0 at window_hz inside the drift window of a run released at
    START_RELEASE and at other_hz elsewhere, the ring nodes at other_hz throughout."""
    time = np.arange(0, 110e-9, 2e-12)
    start, stop = characterise.drift_window(characterise.START_RELEASE, time[-1])
    inside = (time > start - 2e-9) & (time < stop + 2e-9)
    phase = np.cumsum(np.where(inside, window_hz, other_hz)) * 2e-12
    ring = 0.9 + 0.9 * np.sin(2 * np.pi * other_hz * time)
    waves = {"v(n0)": ring, "v(n4)": 1.8 - ring, "v(p0)": 0.9 + 0.9 * np.sin(2 * np.pi * phase)}
    rows = [" ".join(["time", *columns])]
    rows += [" ".join(f"{value:.9e}" for value in (moment, *(waves[name][index] for name in columns)))
             for index, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def start_bench(folder):
    return SimpleNamespace(context=SimpleNamespace(vdd=1.8), file=lambda name: folder / name)


def test_start_run_frequency_reads_p0_in_the_drift_window(tmp_path):
    write_start_run(tmp_path / "ring_start_125c.txt", 700e6, 350e6)
    assert characterise.start_run_frequency(start_bench(tmp_path), 125) == pytest.approx(700e6, rel=1e-4)
    write_start_run(tmp_path / "ring_start_m40c.txt", 350e6, 700e6)
    assert characterise.start_run_frequency(start_bench(tmp_path), -40) == pytest.approx(350e6, rel=1e-4)


def test_start_run_frequency_needs_p0(tmp_path):
    write_start_run(tmp_path / "ring_start_125c.txt", 700e6, 350e6, columns=("v(n0)", "v(n4)"))
    with pytest.raises(KeyError):
        characterise.start_run_frequency(start_bench(tmp_path), 125)
    with pytest.raises(FileNotFoundError):
        characterise.start_run_frequency(start_bench(tmp_path), 27)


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


def test_hand_netlists_take_the_drawn_cell_from_its_extraction(tmp_path):
    import spice

    (tmp_path / "ring.spice").write_text(".subckt ring a\n.ends\n")
    (tmp_path / "vtoi.spice").write_text(".subckt vtoi a\n.ends\n")
    (tmp_path / "merged").mkdir()
    extracted = tmp_path / "merged" / "ring.spice"
    extracted.write_text(".subckt ring a\n.ends\n")
    paths = spice.hand_netlists(tmp_path, {"ring": extracted})
    assert paths == [extracted, tmp_path / "vtoi.spice"]


def test_hand_netlists_fail_without_the_extraction(tmp_path):
    import spice

    (tmp_path / "ring.spice").write_text(".subckt ring a\n.ends\n")
    with pytest.raises(spice.SimulationError, match="make merged"):
        spice.hand_netlists(tmp_path, {"ring": tmp_path / "missing.spice"})


def test_hand_netlists_fail_on_an_empty_folder(tmp_path):
    import spice

    with pytest.raises(spice.SimulationError, match="make netlists"):
        spice.hand_netlists(tmp_path, {})


FIT = (800e6, 0.6, 0.0)


def test_band_gain_is_the_fit_slope_at_vctrl():
    assert characterise.band_gain(FIT, 0.85, 0.9) == pytest.approx(480e6)
    assert characterise.band_gain((800e6, 0.6, 0.5), 0.85, 0.95) == pytest.approx(800e6 * (0.6 + 2 * 0.5 * 0.1))
    assert characterise.band_gain((800e6, 0.6, 0.5), 0.85, 0.75) == pytest.approx(800e6 * (0.6 - 2 * 0.5 * 0.1))


def test_locked_plan_on_frequency_keeps_vctrl_and_timing():
    plan = characterise.locked_plan(72e-9, 800e6, 150e-12, 480e6, 0.9, 800e6, error=10e-12, release=2e-9, reset=50e-9)
    assert plan["vctrl"] == pytest.approx(0.9)
    assert plan["reset"] == pytest.approx(50e-9)
    assert plan["refdelay"] == pytest.approx(72e-9 - 10e-12 - 150e-12)


def test_locked_plan_moves_vctrl_against_the_frequency_error():
    # 1 % fast at 480 MHz/V wants 16.7 mV less, and the ring's phase then runs 1 % later
    fast = characterise.locked_plan(72e-9, 808e6, 150e-12, 480e6, 0.9, 800e6, error=10e-12, release=2e-9, reset=50e-9)
    assert fast["vctrl"] == pytest.approx(0.9 - 8e6 / 480e6)
    assert fast["fb_edge"] == pytest.approx(2e-9 + 70e-9 * 1.01)
    assert fast["reset"] == pytest.approx(2e-9 + 48e-9 * 1.01)
    assert fast["refdelay"] == pytest.approx(fast["fb_edge"] - 10e-12 - 150e-12)
    slow = characterise.locked_plan(72e-9, 792e6, 150e-12, 480e6, 0.9, 800e6, error=10e-12, release=2e-9, reset=50e-9)
    assert slow["vctrl"] == pytest.approx(0.9 + 8e6 / 480e6)
    assert slow["fb_edge"] < 72e-9 < fast["fb_edge"]


def test_locked_plan_places_an_early_error_after_the_edge():
    plan = characterise.locked_plan(72e-9, 800e6, 150e-12, 480e6, 0.9, 800e6, error=-10e-12)
    assert plan["refdelay"] == pytest.approx(72e-9 + 10e-12 - 150e-12)


def test_locked_plan_refuses_a_band_that_does_not_tune():
    with pytest.raises(ValueError):
        characterise.locked_plan(72e-9, 808e6, 150e-12, 0.0, 0.9, 800e6)
    with pytest.raises(ValueError):
        characterise.locked_plan(72e-9, 0.0, 150e-12, 480e6, 0.9, 800e6)


LPF = {"lpf_r_kohm": 20.0, "lpf_c1_pf": 60.0, "lpf_c2_pf": 4.0}


def test_loop_spread_of_one_case_is_the_model_at_its_ratios():
    from model import loop as loop_model

    spread = characterise.loop_spread([100e-6], LPF, [0.8])
    cases = [loop_model.loop_figures(100e-6, 20e3, 60e-12, 4e-12, 0.8 * n * 50e6, n) for n in range(12, 17)]
    assert spread["bandwidth_min_mhz"] == pytest.approx(min(case["bandwidth_mhz"] for case in cases))
    assert spread["bandwidth_max_mhz"] == pytest.approx(max(case["bandwidth_mhz"] for case in cases))


def test_loop_spread_takes_the_worst_in_either_order():
    forward = characterise.loop_spread([50e-6, 100e-6], LPF, [0.4, 0.8])
    backward = characterise.loop_spread([100e-6, 50e-6], LPF, [0.8, 0.4])
    assert forward == pytest.approx(backward)
    narrow = characterise.loop_spread([50e-6], LPF, [0.4])
    wide = characterise.loop_spread([100e-6], LPF, [0.8])
    assert forward["bandwidth_min_mhz"] == pytest.approx(narrow["bandwidth_min_mhz"])
    assert forward["bandwidth_max_mhz"] == pytest.approx(wide["bandwidth_max_mhz"])
    # halving the pump current narrows the loop by more than a quarter
    assert narrow["bandwidth_min_mhz"] < 0.75 * characterise.loop_spread([100e-6], LPF, [0.4])["bandwidth_min_mhz"]


def test_loop_spread_refuses_a_missing_filter_value():
    with pytest.raises(KeyError):
        characterise.loop_spread([100e-6], {"lpf_r_kohm": 20.0, "lpf_c1_pf": 60.0}, [0.8])
    with pytest.raises(ValueError):
        characterise.loop_spread([], LPF, [0.8])
