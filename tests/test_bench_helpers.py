import sys
import time
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import characterise  # noqa: E402
import measure  # noqa: E402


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


def test_locked_plan_places_fb_late_by_the_error():
    plan = characterise.locked_plan(112e-9, 800e6, 150e-12, error=10e-12)
    assert plan["refdelay"] == pytest.approx(112e-9 - 10e-12 - 150e-12)
    assert plan["period"] == pytest.approx(20e-9)


def test_locked_plan_period_is_sixteen_ring_periods():
    # a ring 1 % fast gives a reference 1 % fast, and the edge stays where the find run saw fb
    fast = characterise.locked_plan(112e-9, 808e6, 150e-12, error=10e-12)
    assert fast["period"] == pytest.approx(16 / 808e6)
    assert fast["refdelay"] == pytest.approx(112e-9 - 160e-12)
    slow = characterise.locked_plan(112e-9, 792e6, 150e-12, error=10e-12)
    assert slow["period"] == pytest.approx(16 / 792e6)
    assert characterise.locked_plan(112e-9, 600e6, 150e-12, ratio=12)["period"] == pytest.approx(20e-9)


def test_locked_plan_places_an_early_error_after_the_edge():
    plan = characterise.locked_plan(112e-9, 800e6, 150e-12, error=-10e-12)
    assert plan["refdelay"] == pytest.approx(112e-9 + 10e-12 - 150e-12)


@pytest.mark.parametrize("edge, ring_hz, buffer_s", [(112e-9, 0.0, 150e-12), (112e-9, -800e6, 150e-12),
                                                      (None, 800e6, 150e-12), (112e-9, "800e6", 150e-12),
                                                      (112e-9, 800e6, float("nan"))])
def test_locked_plan_refuses_a_stopped_ring_or_garbled_input(edge, ring_hz, buffer_s):
    with pytest.raises(ValueError):
        characterise.locked_plan(edge, ring_hz, buffer_s)


def bank_of_weights(weights):
    """A bank whose bits add these weights of node capacitance, 4 % of band 0's for a weight of 1."""
    return {code: 1e9 / (1 + 0.04 * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1))
            for code in range(32)}


def searched(bank, target):
    """The loop bench's band search, reading codes from a bank: the band and the stepped runs taken."""
    measured = {code: bank[code] for code in (31, 16, 0)}
    runs = 1
    while wanted := characterise.search_wanted(measured, [target]):
        measured |= {code: bank[code] for code in wanted}
        runs += 1
    return measure.search_band(measure.bank_filled(measured, 31), target), runs


def test_search_from_few_codes_matches_the_whole_bank():
    # carries that weigh more than their bits put the fill from codes 0, 16 and 31 a code off either way
    bank = bank_of_weights([1, 2.5, 5, 9, 18])
    offsets = set()
    for target in np.linspace(bank[31] * 1.0005, bank[0] * 0.9995, 300):
        fill = measure.bank_filled({code: bank[code] for code in (0, 16, 31)}, 31)
        offsets.add(measure.deciding_codes(fill, target)[0] - measure.deciding_codes(bank, target)[0])
        assert searched(bank, target) == (measure.search_band(bank, target), 2)
    assert offsets == {-1, 0, 1}


# band frequencies at vmid at ss from the loop bench's stepped runs, in MHz: the fill from codes 0,
# 16 and 31 puts 600 MHz in band 6, where the whole bank gives band 7
SS_BANK = [822.54, 782.27, 744.63, 710.28, 670.90, 642.63, 615.64, 591.26, 562.74, 540.99, 520.99, 502.19, 482.16,
           466.30, 451.29, 437.37, 423.56, 410.99, 398.87, 387.69, 375.39, 365.78, 356.13, 347.47, 339.52, 331.34,
           323.38, 315.99, 308.20, 301.61, 295.08, 289.09]


def test_search_at_ss_keeps_the_bands_of_the_whole_bank():
    bank = {code: value * 1e6 for code, value in enumerate(SS_BANK)}
    fill = measure.bank_filled({code: bank[code] for code in (0, 16, 31)}, 31)
    assert measure.search_band(fill, 600e6) == 6
    assert searched(bank, 600e6) == (7, 2)
    assert searched(bank, 800e6) == (1, 2)


def test_search_wanted_reads_around_each_pair_and_again_after_a_miss():
    measured = {0: 1e9, 16: 0.6e9, 31: 0.4e9}
    # the fill puts 590 MHz between codes 16 and 17, and 0.9 GHz between 2 and 3
    assert characterise.search_wanted(measured, [0.59e9]) == [18, 17, 15]
    assert characterise.search_wanted(measured, [0.59e9, 0.9e9]) == [18, 17, 15, 4, 3, 2, 1]
    # codes 17 to 19 read faster than the fill, so the pair moves to 19 and 20
    measured |= {15: 0.62e9, 17: 0.5985e9, 18: 0.597e9, 19: 0.5955e9}
    assert characterise.search_wanted(measured, [0.59e9]) == [21, 20]
    measured |= {20: 0.58e9, 21: 0.57e9}
    assert characterise.search_wanted(measured, [0.59e9]) == []
    with pytest.raises(ValueError):
        characterise.search_wanted({0: 1e9, 16: 0.6e9}, [0.59e9])


def test_settle_fields_carry_the_fit_and_a_200_ps_step():
    fields = characterise.settle_fields((590.9e6, 0.5586, -0.1615), 0.806)
    assert float(fields["f0"]) == pytest.approx(590.9e6, rel=1e-6)
    assert float(fields["kvco1"]) == pytest.approx(0.5586, rel=1e-6)
    assert float(fields["kvco2"]) == pytest.approx(-0.1615, rel=1e-6)
    assert fields["vcenter"] == "0.8060"
    assert fields["ratio"] == 12
    assert float(fields["step"]) == pytest.approx(200e-12, rel=1e-9)


@pytest.mark.parametrize("fit, vmid", [((590.9e6, 0.5586), 0.806), ((590.9e6, float("nan"), -0.1615), 0.806),
                                       ((590.9e6, 0.5586, -0.1615), None), (None, 0.806), ("fit", 0.806)])
def test_settle_fields_refuse_a_garbled_fit(fit, vmid):
    with pytest.raises(ValueError):
        characterise.settle_fields(fit, vmid)


def pulses(rises, falls, time, edge=40e-12):
    """0 to 1.8 V pulses, each ramp straddling two samples of a 10 ps grid."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1)
    return 1.8 * value


class LockedBench:
    """Stands in for the loop bench in the locked runs: each run keeps its fields and writes the
    waves of a ring at ring_hz whose divider gives its first fb edge at fb_edge, a reference
    buffer of buffer_s, a detector whose pulses end 0.4 ns after the later edge, and 5 mA drawn."""

    def __init__(self, folder, ring_hz=808e6, fb_edge=112.3e-9, buffer_s=150e-12):
        self.context = types.SimpleNamespace(vdd=1.8)
        self.folder = folder
        self.ring_hz, self.fb_edge, self.buffer_s = ring_hz, fb_edge, buffer_s
        self.runs = {}

    def file(self, name):
        return self.folder / name

    def run(self, template, name, **fields):
        self.runs[name] = fields
        stop, period = float(fields["stop"]), float(fields["refperiod"])
        time = np.arange(0, stop, 10e-12)
        ring = characterise.RELEASE + np.arange(0, stop * self.ring_hz) / self.ring_hz
        fb = self.fb_edge + np.arange(0, stop * self.ring_hz / 16) * 16 / self.ring_hz
        ref = float(fields["refdelay"]) + self.buffer_s + np.arange(0, stop / period) * period
        ref, fb = ref[ref < stop - 1e-9], fb[fb < stop - 1e-9]
        paired = [fb[np.argmin(abs(fb - edge))] for edge in ref] if fb.size else []
        finish = [max(edge, other) + 0.4e-9 for edge, other in zip(ref, paired)]
        waves = {"v(p0)": pulses(ring, ring + 0.5 / self.ring_hz, time), "v(xip.fb)": pulses(fb, fb + 5e-9, time),
                 "v(ref)": pulses(ref, ref + 10e-9, time), "v(xip.up)": pulses(ref, finish, time),
                 "v(xip.dn)": pulses(paired, finish, time), "i(vsupply)": np.full_like(time, -5e-3)}
        probes = fields["probes"].split()
        rows = ["time " + " ".join(probes)]
        rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *(waves[probe] for probe in probes))]
        self.file(fields["output"]).write_text("\n".join(rows) + "\n")
        return {}


def test_locked_run_starts_fb_late_at_the_ring_own_rate(tmp_path):
    bench = LockedBench(tmp_path)
    found = characterise.locked_run(bench, 15, 0.88)
    find, locked = bench.runs["locked_find"], bench.runs["locked"]
    # one circuit up to the first reference edge: same vctrl and divider reset
    for key in ("initial", "reset", "release", "r2", "bandsources"):
        assert locked[key] == find[key]
    assert "0.880000" in locked["initial"]
    assert float(find["refdelay"]) == pytest.approx(115e-9, abs=1e-15)
    assert float(find["stop"]) == pytest.approx(120e-9, abs=1e-15)
    assert float(find["step"]) == float(locked["step"]) == pytest.approx(25e-12, rel=1e-9)
    assert float(locked["refperiod"]) == pytest.approx(16 / 808e6, rel=1e-8)
    assert float(locked["refdelay"]) == pytest.approx(112.3e-9 - 10e-12 - 150e-12, abs=1e-15)
    assert found["fref"] == pytest.approx(50.5e6, rel=1e-8)
    # ten cycles of the run's own reference, every one 10 ps late, and 16 ring edges in each
    assert len(found["errors"]) == 10
    assert found["errors"] == pytest.approx([10e-12] * 10, abs=0.5e-12)
    assert set(found["counts"]) == {16}
    assert found["power"] == pytest.approx(9e-3, rel=1e-3)


def test_locked_run_fails_without_an_fb_edge_before_the_reference(tmp_path):
    from spice import SimulationError

    for edge in (116e-9, 131e-9):
        bench = LockedBench(tmp_path, fb_edge=edge)
        with pytest.raises(SimulationError):
            characterise.locked_run(bench, 15, 0.88)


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


def test_start_run_frequency_reads_p0_in_the_drift_window(tmp_path):
    write_start_run(tmp_path / "ring_start_125c.txt", 700e6, 350e6)
    assert characterise.start_run_frequency(characterise.vectors(tmp_path / "ring_start_125c.txt"), 1.8) == pytest.approx(700e6, rel=1e-4)
    write_start_run(tmp_path / "ring_start_m40c.txt", 350e6, 700e6)
    assert characterise.start_run_frequency(characterise.vectors(tmp_path / "ring_start_m40c.txt"), 1.8) == pytest.approx(350e6, rel=1e-4)


def test_start_run_frequency_needs_p0(tmp_path):
    write_start_run(tmp_path / "ring_start_125c.txt", 700e6, 350e6, columns=("v(n0)", "v(n4)"))
    with pytest.raises(KeyError):
        characterise.start_run_frequency(characterise.vectors(tmp_path / "ring_start_125c.txt"), 1.8)
    with pytest.raises(FileNotFoundError):
        characterise.start_run_frequency(characterise.vectors(tmp_path / "ring_start_27c.txt"), 1.8)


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


def test_core_slots_hold_at_most_their_count(tmp_path):
    import threading

    import spice

    running, most, guard = [0], [0], threading.Lock()

    def work():
        with spice.CoreSlot(2, tmp_path, poll=0.005):
            with guard:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with guard:
                running[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    assert running[0] == 0


def test_core_slot_is_freed_when_its_holder_fails(tmp_path):
    import spice

    with pytest.raises(RuntimeError):
        with spice.CoreSlot(1, tmp_path, poll=0.005):
            raise RuntimeError("a run that failed")
    began = time.monotonic()
    with spice.CoreSlot(1, tmp_path, poll=0.005) as slot:
        assert slot.index == 0
    assert time.monotonic() - began < 1.0


def test_core_slots_refuse_an_empty_pool(tmp_path):
    import spice

    with pytest.raises(ValueError):
        spice.CoreSlot(0, tmp_path)


def test_core_slots_go_in_the_order_asked(tmp_path):
    import threading

    import spice

    order, guard = [], threading.Lock()

    def work(label):
        with spice.CoreSlot(1, tmp_path, poll=0.005):
            with guard:
                order.append(label)
            time.sleep(0.02)

    with spice.CoreSlot(1, tmp_path, poll=0.005):
        threads = []
        for label in range(5):
            threads.append(threading.Thread(target=work, args=(label,)))
            threads[-1].start()
            # each waiter has its ticket before the next asks
            deadline = time.monotonic() + 2
            while len(list((tmp_path / "tickets").iterdir())) < label + 1 and time.monotonic() < deadline:
                time.sleep(0.002)
    for thread in threads:
        thread.join()
    assert order == [0, 1, 2, 3, 4]


def test_core_slot_passes_a_dead_ticket(tmp_path):
    import threading

    import spice

    # a ticket older than any, left by a waiter that ended without removing it
    (tmp_path / "tickets").mkdir()
    (tmp_path / "tickets" / ("0" * 20 + "_1_1")).write_text("")
    taken = []

    def work():
        with spice.CoreSlot(1, tmp_path, poll=0.005) as slot:
            taken.append(slot.index)

    thread = threading.Thread(target=work, daemon=True)
    thread.start()
    thread.join(timeout=5)
    assert not thread.is_alive(), "the waiter is still behind the dead ticket"
    assert taken == [0]
    assert list((tmp_path / "tickets").iterdir()) == []
