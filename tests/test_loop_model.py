import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop  # noqa: E402

NOMINAL = dict(icp=20e-6, r=11e3, c1=86e-12, c2=2.4e-12, kvco_hz_per_v=400e6, n=14)


def test_nominal_loop_matches_the_plan():
    figures = loop.loop_figures(**NOMINAL)
    assert figures["crossover_mhz"] == pytest.approx(1.0, rel=0.05)
    assert figures["bandwidth_mhz"] == pytest.approx(1.32, rel=0.03)
    assert figures["peaking_db"] == pytest.approx(1.0, abs=0.15)
    assert figures["phase_margin_deg"] == pytest.approx(71, abs=1.5)
    assert figures["zero_khz"] == pytest.approx(168.2, rel=0.01)
    assert figures["pole_mhz"] == pytest.approx(6.20, rel=0.01)


def test_crossover_follows_icp_r_kvco_over_n():
    # between the zero and the pole |G| is about Icp·R·Kvco/(N·f)
    figures = loop.loop_figures(**NOMINAL)
    estimate = 20e-6 * 11e3 * 400e6 / (2 * math.pi * 14)
    assert figures["crossover_mhz"] * 1e6 == pytest.approx(estimate, rel=0.05)


def test_double_pump_current_shows():
    single = loop.loop_figures(**NOMINAL)
    double = loop.loop_figures(**(NOMINAL | {"icp": 40e-6}))
    assert double["crossover_mhz"] / single["crossover_mhz"] == pytest.approx(1.92, rel=0.05)
    assert double["bandwidth_mhz"] > 1.9 * single["bandwidth_mhz"]
    assert double["peaking_db"] < single["peaking_db"] - 0.3


def test_larger_ratio_narrows_the_loop():
    assert loop.loop_figures(**(NOMINAL | {"n": 16}))["bandwidth_mhz"] < loop.loop_figures(**(NOMINAL | {"n": 12}))["bandwidth_mhz"]


def test_transfer_functions_at_their_ends():
    low, high = 1e3, 1e9
    assert abs(loop.closed_loop(low, *NOMINAL.values())) == pytest.approx(1, abs=1e-3)
    assert abs(loop.closed_loop(high, *NOMINAL.values())) < 1e-3
    assert abs(loop.error_transfer(low, *NOMINAL.values())) < 1e-3
    assert abs(loop.error_transfer(high, *NOMINAL.values())) == pytest.approx(1, abs=1e-3)
    f = np.logspace(3, 9, 7)
    total = loop.closed_loop(f, *NOMINAL.values()) + loop.error_transfer(f, *NOMINAL.values())
    assert np.allclose(total, 1)


def test_filter_impedance_against_its_elements():
    s = 2j * math.pi * 1e6
    r, c1, c2 = 11e3, 86e-12, 2.4e-12
    series = r + 1 / (s * c1)
    expected = 1 / (1 / series + s * c2)
    assert loop.filter_impedance(s, r, c1, c2) == pytest.approx(expected, rel=1e-9)


def test_spread_picks_the_extremes_in_either_order():
    kvcos = [260e6, 624e6]
    forward = loop.spread(20e-6, 11e3, 86e-12, 2.4e-12, kvcos, [12, 16])
    reverse = loop.spread(20e-6, 11e3, 86e-12, 2.4e-12, kvcos[::-1], [16, 12])
    for result in (forward, reverse):
        assert result["bandwidth_min_mhz"] == pytest.approx(loop.loop_figures(20e-6, 11e3, 86e-12, 2.4e-12, 260e6, 16)["bandwidth_mhz"])
        assert result["bandwidth_max_mhz"] == pytest.approx(loop.loop_figures(20e-6, 11e3, 86e-12, 2.4e-12, 624e6, 12)["bandwidth_mhz"])
        assert result["peaking_db"] == pytest.approx(loop.loop_figures(20e-6, 11e3, 86e-12, 2.4e-12, 260e6, 16)["peaking_db"])
    assert forward["bandwidth_min_mhz"] < 1.0 < forward["bandwidth_max_mhz"]


@pytest.mark.parametrize("field, value", [("icp", 0), ("r", -11e3), ("kvco_hz_per_v", math.nan), ("c1", "garbled")])
def test_bad_input_fails(field, value):
    with pytest.raises(ValueError):
        loop.loop_figures(**(NOMINAL | {field: value}))


def test_empty_spread_fails():
    with pytest.raises(ValueError):
        loop.spread(20e-6, 11e3, 86e-12, 2.4e-12, [], [12])
    with pytest.raises(ValueError):
        loop.spread(20e-6, 11e3, 86e-12, 2.4e-12, [400e6], [])
