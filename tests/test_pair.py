import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pair  # noqa: E402


def test_dn_is_wider_than_up_by_the_lead():
    dn, up = pair.pulses([36, 72])
    last_dn, last_up = dn[-1], up[-1]
    assert last_dn[1] - last_dn[0] == pytest.approx(0.2 * pair.PERIOD + pair.RESET, rel=1e-9)
    assert last_up[1] - last_up[0] == pytest.approx(pair.RESET, rel=1e-9)
    assert last_up[0] - last_dn[0] == pytest.approx(0.2 * pair.PERIOD, rel=1e-9)


def test_inverted_waveform_starts_high_and_lags():
    points = pair.waveform([(1e-9, 2e-9)], 1.5, delay=40e-12, inverted=True)
    assert points[0] == (0.0, 1.5)
    assert points[1] == pytest.approx((1e-9 + 40e-12 - pair.EDGE / 2, 1.5))
    assert points[2] == pytest.approx((1e-9 + 40e-12 + pair.EDGE / 2, 0.0))
    assert points[-1][1] == 1.5


def test_means_of_a_known_current():
    time = np.linspace(0, pair.window_start(1) + 3 * pair.PERIOD, 200001)
    current = np.where(time < pair.window_start(1) - pair.PERIOD, 5e-6, -3e-6)
    found = pair.means(time, current, [18, 27])
    assert found == pytest.approx([5e-6, -3e-6], rel=1e-3)


@pytest.mark.parametrize("phases", [[45], [0, 45], [45, 200]])
def test_bad_phases_raise(phases):
    with pytest.raises(ValueError):
        pair.pulses(phases)
