import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def points(offset, gain, early=-55.0, late=44.0):
    """Early and late points of a pump whose charge per cycle is gain*(skew - offset)."""
    return early, gain * (early - offset), late, gain * (late - offset)


def test_offset_of_a_known_line():
    found, gain = measure.pump_offset(*points(12.5, 0.017))
    assert found == pytest.approx(12.5, abs=1e-9)
    assert gain == pytest.approx(0.017, rel=1e-9)


def test_offset_keeps_its_sign():
    found, _ = measure.pump_offset(*points(-30.0, 0.02))
    assert found == pytest.approx(-30.0, abs=1e-9)


def test_offset_outside_the_skews():
    # an offset beyond the skewed points is extrapolated on the same line
    found, _ = measure.pump_offset(*points(107.5, 0.01))
    assert found == pytest.approx(107.5, abs=1e-9)


def test_offset_does_not_depend_on_gain():
    assert measure.pump_offset(*points(8.0, 0.01))[0] == pytest.approx(measure.pump_offset(*points(8.0, 0.04))[0])


def test_offset_falling_charge_fails():
    with pytest.raises(ValueError, match="does not rise"):
        measure.pump_offset(*points(5.0, -0.017))


def test_offset_flat_charge_fails():
    with pytest.raises(ValueError, match="does not rise"):
        measure.pump_offset(-55.0, 0.3, 44.0, 0.3)


def test_offset_skews_in_wrong_order_fail():
    early, early_charge, late, late_charge = points(5.0, 0.017)
    with pytest.raises(ValueError, match="not later"):
        measure.pump_offset(late, late_charge, early, early_charge)


@pytest.mark.parametrize("bad", [None, "", "failed", math.nan, math.inf])
def test_offset_missing_or_garbled_point_fails(bad):
    early, early_charge, late, late_charge = points(5.0, 0.017)
    with pytest.raises(ValueError):
        measure.pump_offset(early, bad, late, late_charge)
    with pytest.raises(ValueError):
        measure.pump_offset(bad, early_charge, late, late_charge)


def test_worst_offset_either_order():
    assert measure.worst_offset([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst_offset([5.0, -7.0, 3.0]) == -7.0
    assert measure.worst_offset([-2.0, 9.0]) == 9.0
    assert measure.worst_offset([9.0, -2.0]) == 9.0


@pytest.mark.parametrize("bad", [[], None, "12", [1.0, None], [1.0, math.nan], {"low": 1.0}])
def test_worst_offset_missing_or_garbled_fails(bad):
    with pytest.raises(ValueError):
        measure.worst_offset(bad)
