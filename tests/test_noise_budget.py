import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import noise_budget as budget  # noqa: E402
from spice import SimulationError  # noqa: E402

LOOP = dict(icp=20e-6, r=11e3, c1=86e-12, c2=2.4e-12, kvco_hz_per_v=400e6, n=14)


# reference and integration

def test_reference_profile():
    assert budget.reference_dbc(10e3) == pytest.approx(-140, abs=0.01)
    assert budget.reference_dbc(25e6) == pytest.approx(-150, abs=0.02)
    assert budget.reference_dbc(100e3) == pytest.approx(10 * math.log10(1.9e-15), abs=0.01)


def test_jitter_of_a_flat_spectrum():
    grid = np.linspace(1e4, 1e6, 1001)
    spectrum = np.full(grid.size, 1e-12)
    expected = math.sqrt(1e-12 * (1e6 - 1e4)) / (2 * math.pi * 600e6)
    assert budget.jitter_s(grid, spectrum, 600e6) == pytest.approx(expected, rel=1e-6)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(2, 9, 57)
    white = np.full(frequency.size, 3.0)
    flicker = 3.0 * 2e5 / frequency
    assert budget.flicker_corner(frequency, white, flicker) == pytest.approx(2e5, rel=0.01)
    assert budget.flicker_corner(frequency, white, flicker / 10) == pytest.approx(2e4, rel=0.01)


def test_worst_case_in_either_order():
    jitters = {"n12": 5e-12, "gain_end": 7e-12, "n16": 6e-12}
    assert budget.worst_case(jitters) == "gain_end"
    assert budget.worst_case(dict(reversed(list(jitters.items())))) == "gain_end"
    with pytest.raises(SimulationError):
        budget.worst_case({"n12": math.nan, "n16": 1e-12})


# loop shaping

def _shaped(loop, rate=1e4, pump_white=1e-22):
    frequency = np.logspace(2, 10, 33)
    oscillator = {"ring inverters": (frequency, np.full(frequency.size, rate))}
    pump = (frequency, np.full(frequency.size, pump_white), np.zeros(frequency.size))
    grid = np.array([10e3, 25e6])
    return budget.output_spectra(oscillator, pump, loop, 700e6, pump_on=0.5e-9, grid=grid)[1]


def test_reference_in_band_is_multiplied_by_n():
    out = _shaped(LOOP)
    expected = 2 * 10 ** (budget.reference_dbc(10e3) / 10) * 14 ** 2
    assert out["reference"][0] == pytest.approx(expected, rel=0.01)
    assert out["reference"][1] < expected / 100


def test_oscillator_passes_far_out_and_is_suppressed_in_band():
    out = _shaped(LOOP)
    free = 1e4 / (2 * math.pi * np.array([10e3, 25e6])) ** 2
    assert out["ring inverters"][1] == pytest.approx(free[1], rel=0.05)
    assert out["ring inverters"][0] < free[0] / 1e4


def test_pump_noise_in_band_and_its_icp_dependence():
    out = _shaped(LOOP)
    duty = 0.5e-9 * 50e6
    expected = 1e-22 * duty * (2 * math.pi / 20e-6) ** 2 * 14 ** 2
    assert out["pump"][0] == pytest.approx(expected, rel=0.01)
    doubled = _shaped(LOOP | {"icp": 40e-6})
    assert doubled["pump"][0] == pytest.approx(expected / 4, rel=0.01)


def test_filter_noise_in_band_follows_r():
    # in band the loop gain does not depend on R, so the output follows the resistor's 4kTR
    low = _shaped(LOOP)["filter"]
    high = _shaped(LOOP | {"r": 22e3})["filter"]
    assert high[0] / low[0] == pytest.approx(2, rel=0.05)


# impulse sensitivity function

TRUTH = {"n0": lambda phase: 0.3e12 + 5e12 * np.cos(2 * np.pi * phase) - 1e12 * np.sin(2 * np.pi * phase) + 2e12 * np.sin(4 * np.pi * phase),
         "rp0": lambda phase: 1.5e12 + 0.8e12 * np.sin(4 * np.pi * phase),
         "rn0": lambda phase: -0.8e12 - 0.5e12 * np.cos(4 * np.pi * phase)}


def _synthetic_edges(truth, ring_hz, guess_hz, sign, drift=20e-12, square=0.0):
    """Edge times of a ring at ring_hz kicked by budget.kick_schedule(guess_hz), each kick's sign
    times sign, with a known ISF for each kicked node, a settling drift and a term in the square
    of the charge. Each kick's phase is taken from the n0 edges before it."""
    period = 1 / ring_hz
    schedule = budget.kick_schedule(guess_hz)
    kick_times = np.array([time for _, time, _ in schedule])
    cycles = np.arange(0, (kick_times[-1] + 4 * period) / period)

    def moved(times, shifts):
        times = times + drift * np.exp(-times / 6e-9)
        return times + np.array([shifts[kick_times[:len(shifts)] < time].sum() for time in times])

    shifts = np.zeros(0)
    for node, time, own in schedule:
        rises = moved(cycles * period, shifts)
        centre = time + budget.KICK_RISE + budget.KICK_FLAT / 2
        before = np.searchsorted(rises, centre) - 1
        phase = (centre - rises[before]) / (rises[before] - rises[before - 1])
        charge = sign * own * budget.KICK_CHARGE
        delay = -truth[node](phase) * charge * period / (2 * np.pi) + square * charge ** 2
        shifts = np.append(shifts, delay)
    edges = {}
    for index in range(8):
        for side in ("rise", "fall"):
            offset = (index / 8 + (0.5 if side == "fall" else 0)) % 1
            edges[f"n{index}_{side}"] = list(moved((cycles + offset) * period, shifts))
    return edges, schedule


def test_fit_recovers_a_known_isf():
    # the square term is 0.5 ps at the kick's charge, as large as a rail kick's own delay
    square = 0.5e-12 / budget.KICK_CHARGE ** 2
    plus, schedule = _synthetic_edges(TRUTH, 640e6, 650e6, 1, square=square)
    minus, _ = _synthetic_edges(TRUTH, 640e6, 650e6, -1, square=square)
    fit = budget.fit_isf(plus, minus, schedule)
    assert fit["period"] == pytest.approx(1 / 640e6, rel=1e-3)
    assert fit["scatter"] < 1e-15
    for node, samples in fit["samples"].items():
        phases, values = np.array(samples).T
        assert values == pytest.approx(TRUTH[node](phases), rel=0.01, abs=0.02e12)
    assert budget.isf_mean(fit["isf"]["rp0"]) == pytest.approx(1.5e12, rel=0.05)
    assert budget.isf_mean(fit["isf"]["rn0"]) == pytest.approx(-0.8e12, rel=0.05)
    grid = np.linspace(0, 1, 400, endpoint=False)
    rms = math.sqrt(np.mean(TRUTH["n0"](grid) ** 2))
    assert math.sqrt(np.mean(budget.isf_value(fit["isf"]["n0"], grid) ** 2)) == pytest.approx(rms, rel=0.05)


def test_swapped_runs_flip_the_isf():
    plus, schedule = _synthetic_edges(TRUTH, 640e6, 650e6, 1)
    minus, _ = _synthetic_edges(TRUTH, 640e6, 650e6, -1)
    fit = budget.fit_isf(minus, plus, schedule)
    assert budget.isf_mean(fit["isf"]["rp0"]) == pytest.approx(-1.5e12, rel=0.05)


def test_fit_needs_edges_after_the_last_kick():
    zero = {node: (lambda phase: 0 * phase) for node in TRUTH}
    plus, schedule = _synthetic_edges(zero, 640e6, 650e6, 1)
    cut = schedule[-1][1]
    short = {name: [time for time in times if time < cut] for name, times in plus.items()}
    with pytest.raises(SimulationError):
        budget.fit_isf(short, short, schedule)


def test_fit_needs_the_second_run():
    plus, schedule = _synthetic_edges(TRUTH, 640e6, 650e6, 1)
    with pytest.raises(SimulationError):
        budget.fit_isf(plus, {}, schedule)


def test_widest_gap():
    assert budget.widest_gap({"phase": np.array([0.1, 0.2, 0.9]), "fold": 1.0}) == pytest.approx(0.7)
    assert budget.widest_gap({"phase": np.array([0.05, 0.6]), "fold": 0.5}) == pytest.approx(0.9)


def test_isf_interpolation_is_periodic():
    isf = {"phase": np.array([0.1, 0.3]), "value": np.array([1.0, 3.0]), "fold": 0.5}
    assert budget.isf_value(isf, 0.2) == pytest.approx(2.0)
    assert budget.isf_value(isf, 0.7) == pytest.approx(2.0)
    # across the fold: from 3 at 0.3 back to 1 at 0.6
    assert budget.isf_value(isf, 0.45) == pytest.approx(2.0)
    assert budget.isf_mean(isf) == pytest.approx(2.0, rel=1e-3)


def test_node_delays_wrap_around_a_whole_cycle():
    period = 1.5e-9
    edges = {}
    for index in range(8):
        jitter = np.array([1, -1] * 10) * 0.002 * period
        edges[f"n{index}_rise"] = list((np.arange(20) + index * 3 / 8 % 1) * period + (jitter if index == 0 else 0))
    delays, stages = budget.node_delays(edges, period)
    assert delays["n0"] == pytest.approx(0, abs=0.005) or delays["n0"] == pytest.approx(1, abs=0.005)
    assert delays["n5"] == pytest.approx(15 / 8 % 1, abs=0.005)
    assert stages[0] == 0.0
    assert stages[1] == pytest.approx((delays["n5"] - delays["n0"]) % 1)


def test_kick_schedule():
    schedule = budget.kick_schedule(700e6)
    times = [time for _, time, _ in schedule]
    assert times == sorted(times)
    assert min(np.diff(times)) >= (budget.SLOT_CYCLES - 1) / 700e6 * 0.999
    for node, count in budget.KICKS.items():
        fold = budget.FOLD[node]
        phases = sorted(((time - budget.SETTLE) * 700e6) % budget.SLOT_CYCLES % fold for name, time, _ in schedule if name == node)
        assert len(phases) == count
        assert sum(sign for name, _, sign in schedule if name == node) == 0
        # one kick in each share of the node's ISF period
        assert np.floor(np.array(phases) / fold * count + 1e-9).astype(int).tolist() == list(range(count))
    assert budget.kick_schedule(700e6) == schedule


def test_kick_currents_carry_the_charge_and_sign():
    schedule = [("n0", 1e-9, 1), ("rp0", 2e-9, -1)]
    words = budget.pwl(schedule, "n0", -1).split()
    values = [float(word) for word in words]
    times, currents = values[0::2], values[1::2]
    assert np.trapezoid(currents, times) == pytest.approx(-budget.KICK_CHARGE, rel=1e-3)
    assert budget.pwl(schedule, "rn0", 1) == "0 0"


# netlists and deck fields

RING = """** a ring
.subckt ring vdd vss en vpg vng b0 b1 b2
+ b3 b4 n0 n1 n2 n3 n4 n5 n6 n7
XM1 rp0 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=108 nf=12
XM2 rn0 vng vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8
XM3 n5 n0 rp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=13.5 nf=1
C1 rp1 vss 6f
C2 rp2 vss 6f
C3 rp3 vss 6f
C4 rn1 vss 6f
C5 rn2 vss 6f
C6 rn3 vss 6f
.ends
"""


def test_ring_with_rails_keeps_ports_and_adds_rails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING)
    subcircuit, bands = budget.ring_with_rails(path)
    assert bands == ["b0", "b1", "b2", "b3", "b4"]
    first = subcircuit.split("\n")[0].split()
    assert first[:2] == [".subckt", "ring_rails"]
    assert first[-8:] == list(budget.RAILS)
    assert "n7" in first and "XM3 n5 n0 rp0 vdd" in subcircuit
    assert budget.devices(subcircuit)["xm3"] == ("n5", "n0", "rp0")


def test_ring_without_rails_or_ring_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING.replace("rn3", "rx3"))
    with pytest.raises(SimulationError):
        budget.ring_with_rails(path)
    path.write_text(RING.replace(".subckt ring ", ".subckt other "))
    with pytest.raises(SimulationError):
        budget.ring_with_rails(path)


def test_isf_plan_has_one_run_of_each_sign(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING)
    context = SimpleNamespace(netlist=path, folder=tmp_path, vdd=1.8)
    bands = {f"b{index}": int(index == 4) for index in range(5)}
    plan = budget.isf_plan(context, bands, 700e6)
    (template, plus, first), (_, minus, second) = plan["jobs"]
    assert template == "benches/decks/isf_ring.sp" and (plus, minus) == ("isf_ring_plus", "isf_ring_minus")
    assert first["stop"] == second["stop"] and first["step"] == second["step"]
    assert float(first["step"]) == pytest.approx(1 / (budget.STEPS_PER_CYCLE * 700e6), rel=1e-3)
    assert float(first["stop"]) == pytest.approx(plan["schedule"][-1][1] + 3 / 700e6, rel=1e-3)
    # the same kicks with opposite signs
    assert first["kicks_n0"] == budget.pwl(plan["schedule"], "n0", 1)
    assert second["kicks_n0"] == budget.pwl(plan["schedule"], "n0", -1)
    assert (tmp_path / "ring_rails.spice").read_text().startswith(".subckt ring_rails")
    with pytest.raises(ValueError):
        budget.isf_plan(context, {"b0": 1}, 700e6)


def test_read_isf_needs_both_runs(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING)
    context = SimpleNamespace(netlist=path, folder=tmp_path, vdd=1.8)
    plan = budget.isf_plan(context, {f"b{index}": 0 for index in range(5)}, 700e6)
    with pytest.raises((SimulationError, FileNotFoundError)):
        budget.read_isf(context, plan)


SCHEMATIC_RING = """.subckt ring_rails vdd vss en enb vpg vng vpf vnf b0 n0 n1 rp0 rn0
XM1 rp0 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=117 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XM2 hn0 vnf vss vss sky130_fd_pr__nfet_01v8 L=1 W=57 nf=4
XM3 rn0 en hn0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
XM4 s0_0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM5 n1 n0 rp0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=25.9 nf=4
XM6 n0 enb vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
XC1 n0 s0_0 sky130_fd_pr__cap_mim_m3_1 W=1.558 L=1.558
C100 rp0 vss 58f m=1
.ends ring_rails
"""

MAGIC_RING = """.subckt ring_rails vdd vss en enb vpg vng vpf vnf b0 n0 n1 rp0 rn0
X0 rp0 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.12063 pd=14.915 as=4.24125 ps=29.83 w=14.625 l=1 M=8 mult=8
X1 vss vnf hn0
+ vss sky130_fd_pr__nfet_01v8 ad=2.06625 pd=14.54 as=4.1325 ps=29.08 w=14.25 l=1 m=4 mult=4
X2 hn0 en rn0 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X3 s0_0 b0 vss vss SKY130_FD_PR__NFET_01V8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X4 rp0 n0 n1 vdd sky130_fd_pr__pfet_01v8 ad=1.87775 pd=13.53 as=0.93888 ps=6.765 w=6.475 l=0.15 M=4 mult=4
X5 n0 enb vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X6 n0 s0_0 sky130_fd_pr__cap_mim_m3_1 l=1.555 w=1.555
C1 n0 vss 0.19559f
.ends ring_rails
"""

CLASSES = ["ring starving devices", "ring fixed pair", "ring steering switches", "ring bank", "ring inverters", "ring inverters"]


def test_both_ring_forms_give_the_same_classes():
    schematic, magic = budget.ring_classes(SCHEMATIC_RING), budget.ring_classes(MAGIC_RING)
    assert list(schematic) == [f"xm{index}" for index in range(1, 7)]
    assert list(magic) == [f"x{index}" for index in range(6)]
    assert list(schematic.values()) == list(magic.values()) == CLASSES
    terminals = budget.devices(MAGIC_RING)
    assert terminals["x1"] == ("vss", "vnf", "hn0")
    assert terminals["x4"] == ("rp0", "n0", "n1")
    # the noise names a device by its instance path
    assert budget.ring_source("xring.x2", terminals) == "ring steering switches"
    assert budget.ring_source("xring.xm3", budget.devices(SCHEMATIC_RING)) == "ring steering switches"


def test_only_kit_transistors_are_devices():
    lines = ["X7 n0 n1 vss vss sky130_fd_pr__res_generic_po w=0.33 l=2", "X8 n0 n1 vss sky130_fd_pr__res_generic_po w=0.33 l=2",
             "M9 n0 n1 vss vss nfet w=1 l=1", "* X10 n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    found = budget.devices(MAGIC_RING.replace(".ends", "\n".join(lines) + "\n.ends"))
    assert sorted(found) == [f"x{index}" for index in range(6)]


def test_steering_with_drain_and_source_swapped():
    assert budget.ring_class(("hp1", "enb", "rp1")) == budget.ring_class(("rp1", "enb", "hp1")) == "ring steering switches"
    assert budget.ring_class(("dp", "en", "hp3")) == "ring steering switches"
    assert budget.ring_class(("hp1", "b1", "vss")) == "ring bank"


@pytest.mark.parametrize("change, empty", [(("vnf", "vbias"), "ring fixed pair"), (("en rn0", "go rn0"), "ring steering switches"),
                                           ((" b0 vss", " sel0 vss"), "ring bank"), (("vpg vdd", "pbias vdd"), "ring starving devices")])
def test_a_lost_class_fails(change, empty):
    with pytest.raises(SimulationError, match=empty):
        budget.ring_classes(MAGIC_RING.replace(*change))


def test_ring_noise_checks_the_classes_before_running():
    with pytest.raises(SimulationError, match="ring fixed pair and no ring steering switches"):
        budget.run_ring_noise(None, {"subcircuit": RING})


def test_band_fields():
    sources, nodes = budget.band_fields_lines({"b4": 1, "b0": 0, "b1": 1, "b2": 0, "b3": 0}, 1.8)
    assert nodes == "b0 b1 b2 b3 b4"
    assert "vb4 b4_in 0 dc 1.8" in sources and "vb0 b0_in 0 dc 0" in sources and "rb4 b4_in b4 1k" in sources
    with pytest.raises(ValueError):
        budget.band_fields_lines({"b0": 2}, 1.8)
    with pytest.raises(ValueError):
        budget.band_fields_lines({"band0": 1}, 1.8)


# ngspice output

RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xring.xm3.msky130_fd_pr__pfet_01v8\tvoltage-density
\t3\tonoise.m.xring.xm3.msky130_fd_pr__pfet_01v8.1overf\tvoltage-density
\t4\tonoise_r.xbias.xr1.rbody\tvoltage-density
Values:
 0\t1.0e+03
\t5.0e-09
\t4.0e-09
\t3.0e-09
\t3.0e-09
 1\t1.0e+06
\t5.0e-10
\t3.0e-10
\t1.0e-10
\t4.0e-10
"""


def test_read_raw_and_device_spectra(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    raw = budget.read_raw(path)
    assert raw["frequency"] == pytest.approx([1e3, 1e6])
    frequency, spectra = budget.device_spectra(raw)
    total, flicker = spectra["xring.xm3"]
    assert total == pytest.approx([16e-18, 9e-20])
    assert flicker == pytest.approx([9e-18, 1e-20])
    assert spectra["xbias.xr1"][0] == pytest.approx([9e-18, 16e-20])


def test_device_spectra_must_add_up(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5.0e-09", "\t9.0e-09"))
    with pytest.raises(SimulationError):
        budget.device_spectra(budget.read_raw(path))


@pytest.mark.parametrize("change", [("\t4.0e-10", "\tnan"), ("\t4.0e-10", "\tgarbled"), ("No. Points: 2", "No. Points: x")])
def test_bad_raw_fails(tmp_path, change):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(SimulationError):
        budget.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimulationError):
        budget.read_raw(tmp_path / "absent.raw")


def test_estimate_refuses_a_loop_without_its_figures():
    with pytest.raises(ValueError):
        budget.estimate(None, {"b0": 0}, {key: value for key, value in LOOP.items() if key != "icp"})
    with pytest.raises(ValueError):
        budget.estimate(None, {"b0": 0}, LOOP | {"r": math.nan})


def test_table_and_plot(tmp_path):
    frequency = np.logspace(2, 10, 33)
    oscillator = {source: (frequency, np.full(frequency.size, 1e4)) for source in budget.OSCILLATOR}
    pump = (frequency, np.full(frequency.size, 1e-22), np.zeros(frequency.size))
    curve = budget.output_spectra(oscillator, pump, LOOP, 700e6)
    table = tmp_path / "phase_noise.txt"
    budget.write_table(table, curve, 700e6, frequency, {"ring inverters": np.full(frequency.size, 1e4)}, 700e6, "n14 at tt")
    lines = table.read_text().split("\n")
    assert "n14 at tt" in lines[0]
    assert lines[1].split() == ["offset_hz", *[source.replace(" ", "_") for source in curve[1]], "total", "free_running"]
    first = [float(word) for word in lines[2].split()]
    assert first[0] == pytest.approx(10e3)
    # the reference in band: -140 dBc/Hz times N squared
    assert first[lines[1].split().index("reference")] == pytest.approx(-140 + 20 * math.log10(14), abs=0.2)
    # the free-running oscillator: S/(2πf)²/2
    assert first[-1] == pytest.approx(10 * math.log10(1e4 / (2 * math.pi * 10e3) ** 2 / 2), abs=0.01)
    budget.plot(table, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "phase_noise.txt"
    table.write_text("# title\noffset_hz total\n1e4 garbled\n")
    with pytest.raises(SimulationError):
        budget.plot(table, tmp_path / "phase_noise.png")
    table.write_text("# title\noffset_hz total\n")
    with pytest.raises(SimulationError):
        budget.plot(table, tmp_path / "phase_noise.png")
