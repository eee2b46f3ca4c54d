import numpy as np
import pytest

from records import WaveError
from startup import branch_share, read_startup, startup_time

VDD = 1.2
TIME = np.linspace(0, 10e-6, 10001)


def supply(ramp=100e-9):
    return np.clip(TIME / ramp, 0, 1) * VDD


def settling(at, final=10e-6):
    """A current that is zero until `at`, then exactly at its final value."""
    return np.where(TIME >= at, final, 0.0)


def test_known_start_time():
    # vdd passes 90% at 90 ns; the current enters its band at 2.09 us
    currents = [settling(2.09e-6)]
    assert startup_time(TIME, supply(), currents, VDD) == pytest.approx(2.0e-6, abs=2e-9)


def test_bias_ahead_of_the_supply_reads_zero():
    ramp = 5e-6
    currents = [settling(1e-6)]
    assert startup_time(TIME, supply(ramp), currents, VDD) == 0.0


def test_late_glitch_counts():
    current = settling(0.5e-6)
    current[(TIME > 6e-6) & (TIME < 6.2e-6)] *= 0.9
    assert startup_time(TIME, supply(), [current], VDD) == pytest.approx(6.2e-6 - 90e-9, abs=2e-9)


def test_slowest_current_wins_in_either_order():
    fast, slow = settling(1.09e-6), settling(3.09e-6)
    assert startup_time(TIME, supply(), [fast, slow], VDD) == pytest.approx(3e-6, abs=2e-9)
    assert startup_time(TIME, supply(), [slow, fast], VDD) == pytest.approx(3e-6, abs=2e-9)


def test_current_outside_band_at_the_end_fails():
    with pytest.raises(WaveError):
        startup_time(TIME, supply(), [np.where(TIME > 9.99e-6, 1.0, 0.5)], VDD)


def test_supply_that_never_rises_fails():
    with pytest.raises(WaveError):
        startup_time(TIME, supply() * 0.5, [settling(1e-6)], VDD)


def test_branch_share_of_the_whole_bias_supply():
    # 0.1 uA of branch beside 49.9 uA drawn by the rest of the block: 0.2 %, whichever sign
    assert branch_share(np.array([0, 0.1e-6]), np.array([0, 49.9e-6])) == pytest.approx(0.2)
    assert branch_share(np.array([0, -0.1e-6]), np.array([0, -49.9e-6])) == pytest.approx(0.2)
    with pytest.raises(WaveError):
        branch_share(np.array([0.0]), np.array([0.0]))


def test_missing_trace_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time v(vdd) i(vload) i(vstart)\n0 0 0 0\n1e-6 1.2 1e-6 1e-9\n")
    with pytest.raises(WaveError):
        read_startup(str(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time v(vdd) i(vload) i(vstart)\n0 0 x 0\n")
    with pytest.raises(WaveError):
        read_startup(str(path))
    with pytest.raises(WaveError):
        read_startup(str(tmp_path / "absent.txt"))


def test_bias_that_stays_off_reads_the_rest_of_the_record():
    # held at about 10 nA and still creeping up, as a bias without its start-up branch
    off = 1e-9 * np.exp(TIME / 5e-6)
    assert startup_time(TIME, supply(), [settling(1e-6), off], VDD) == pytest.approx(10e-6 - 90e-9, abs=2e-9)
    assert startup_time(TIME, supply(), [off, settling(1e-6)], VDD) == pytest.approx(10e-6 - 90e-9, abs=2e-9)


def test_small_line_that_started_is_measured():
    # the smallest line, about 1 uA, must not be taken for a bias that stayed off
    currents = [settling(2.09e-6, final=0.9e-6), settling(1.09e-6)]
    assert startup_time(TIME, supply(), currents, VDD) == pytest.approx(2.0e-6, abs=2e-9)
