import numpy as np
import pytest

from records import WaveError
from settle import settle_error

FALL = 100e-9


def hold(direction, error_at_read, drift_per_second, tau=4e-9, tail=None):
    """A step into hold that settles exponentially and then drifts linearly."""
    time = np.arange(0, 1.2e-6, 0.5e-9)
    since = np.clip(time - FALL, 0, None)
    final = 0.4 * direction
    start = error_at_read / np.exp(-45e-9 / tau)
    output = final - direction * start * np.exp(-since / tau) + drift_per_second * since
    if tail is not None:
        amplitude, tail_tau = tail
        output += amplitude * np.exp(-(since - 45e-9) / tail_tau)
    return time, output


@pytest.mark.parametrize("direction", [1, -1])
def test_known_settling_under_drift(direction):
    time, output = hold(direction, 0.03e-3, 1e-3 / 1e-6)
    error, slope = settle_error(time, output, FALL)
    assert error == pytest.approx(0.03e-3, abs=1e-6)
    assert slope == pytest.approx(1e3, rel=0.01)


def test_slow_tail_is_not_taken_for_droop():
    time, output = hold(1, 0.0, 0.0, tail=(0.5e-3, 100e-9))
    error, _ = settle_error(time, output, FALL)
    assert error == pytest.approx(0.5e-3, rel=0.02)


def test_short_record_fails():
    time, output = hold(1, 0.03e-3, 0.0)
    keep = time < FALL + 500e-9
    with pytest.raises(WaveError):
        settle_error(time[keep], output[keep], FALL)
