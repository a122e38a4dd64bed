import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import tank  # noqa: E402

MHZ = 1e6
GHZ = 1e9


def ghz(*pairs):
    return [(bottom * GHZ, top * GHZ) for bottom, top in pairs]


def test_known_margin_and_reaches():
    # 30 MHz below 2.34 GHz and 25 MHz above 2.46 GHz, given in band order (falling frequency)
    margin, low, high = tank.coverage(ghz((2.43, 2.485), (2.37, 2.45), (2.31, 2.39)))
    assert margin == pytest.approx(25 * MHZ, abs=1)
    assert low == pytest.approx(2.31 * GHZ, abs=1)
    assert high == pytest.approx(2.485 * GHZ, abs=1)


@pytest.mark.parametrize("pairs, expected", [
    (((2.33, 2.41), (2.40, 2.55)), 10),     # low side binds
    (((2.20, 2.41), (2.40, 2.475)), 15),    # high side binds
])
def test_the_shorter_side_binds(pairs, expected):
    margin, _, _ = tank.coverage(ghz(*pairs))
    assert margin == pytest.approx(expected * MHZ, abs=1)


def test_hole_outside_the_window_binds():
    margin, low, high = tank.coverage(ghz((2.25, 2.36), (2.35, 2.47), (2.48, 2.60)))
    assert margin == pytest.approx(10 * MHZ, abs=1)
    assert (low, high) == pytest.approx((2.25 * GHZ, 2.47 * GHZ), abs=1)


def test_hole_inside_the_window_is_negative():
    margin, _, high = tank.coverage(ghz((2.20, 2.42), (2.43, 2.60)))
    assert margin == pytest.approx(-40 * MHZ, abs=1)
    assert high == pytest.approx(2.42 * GHZ, abs=1)

    # Nothing at the centre: the span shrinks to 2.40 GHz
    margin, low, high = tank.coverage(ghz((2.20, 2.39), (2.41, 2.60)))
    assert margin == pytest.approx(-60 * MHZ, abs=1)
    assert low == high == pytest.approx(2.40 * GHZ, abs=1)


def test_touching_ranges_join():
    margin, _, _ = tank.coverage(ghz((2.30, 2.40), (2.40, 2.50)))
    assert margin == pytest.approx(40 * MHZ, abs=1)


@pytest.mark.parametrize("ranges", [
    [],
    ghz((2.45, 2.35)),
    ghz((2.30, 2.40), (math.nan, 2.50)),
    [(2.3 * GHZ,)],
])
def test_missing_or_garbled_ranges_raise(ranges):
    with pytest.raises(ValueError):
        tank.coverage(ranges)
