import numpy as np
import pytest

from fft import held_record, sfdr_db
from records import WaveError

N = 64


def tone(cycles, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(N) / N + phase)


def test_known_spur_reads_72_db():
    record = tone(31, 0.4) + tone(29, 0.4 * 10 ** (-72 / 20), 0.3)
    assert sfdr_db(record) == pytest.approx(72.0, abs=0.1)


def test_worst_spur_is_taken_in_either_order():
    small, large = 0.4 * 10 ** (-80 / 20), 0.4 * 10 ** (-70 / 20)
    first = tone(31, 0.4) + tone(3, small) + tone(29, large)
    second = tone(31, 0.4) + tone(3, large) + tone(29, small)
    assert sfdr_db(first) == pytest.approx(70.0, abs=0.1)
    assert sfdr_db(second) == pytest.approx(70.0, abs=0.1)


def test_dc_is_not_a_spur():
    record = tone(31, 0.4) + 0.05 + tone(5, 0.4 * 10 ** (-75 / 20))
    assert sfdr_db(record) == pytest.approx(75.0, abs=0.1)


@pytest.mark.parametrize("record", [[], [0.1] * 4, [0.1, float("nan")] * 8, np.zeros(N)])
def test_bad_record_fails(record):
    with pytest.raises(WaveError):
        sfdr_db(record)


def test_record_starts_at_the_first_fall_after_the_given_time():
    time = np.arange(0, 2e-6, 0.5e-9)
    clock = np.where((time % 100e-9) < 50e-9, 1.2, 0.0)
    output = np.floor(time / 100e-9 - 0.5)
    table = {"time": time, "clk": clock, "outp": output, "outn": np.zeros_like(time)}
    record = held_record(table, 1e-6, 8, 45e-9, 1.2)
    assert list(record) == pytest.approx(list(range(10, 18)))


def test_short_record_fails():
    time = np.arange(0, 1e-6, 0.5e-9)
    clock = np.where((time % 100e-9) < 50e-9, 1.2, 0.0)
    table = {"time": time, "clk": clock, "outp": time, "outn": time}
    with pytest.raises(WaveError):
        held_record(table, 0.5e-6, 8, 45e-9, 1.2)
