import sys
from pathlib import Path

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
