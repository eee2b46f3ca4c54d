import numpy as np
import pytest

from function import COLUMNS, enabled_clocks, sample_errors, settled_clock
from records import WaveError, read_table

VDD = 1.2
PERIOD = 100e-9


def record(errors, clocks=12, en_low=None):
    """Clock high in the first half period, p1e falling 1 ns after clk, input a slow sine.

    The output holds the input taken at the p1e fall plus the given error of each clock.
    """
    time = np.arange(0, clocks * PERIOD, 0.25e-9)
    phase = (time % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, VDD, 0.0)
    early = np.clip((0.51 - phase) * PERIOD / 0.5e-9 + 0.5, 0.0, 1.0) * VDD
    early[phase < 0.25] = VDD
    signal = 0.4 * np.sin(2 * np.pi * 0.3e6 * time)
    falls = (np.arange(clocks) + 0.5) * PERIOD
    sampled = 0.4 * np.sin(2 * np.pi * 0.3e6 * (falls + 1e-9))
    held = np.interp(time, time, signal)
    for index, fall in enumerate(falls):
        inside = (time >= fall + 5e-9) & (time < fall + 0.5 * PERIOD)
        held[inside] = sampled[index] + errors[index]
    en = np.full_like(time, VDD)
    if en_low is not None:
        en[(time > en_low[0]) & (time < en_low[1])] = 0.0
    vcm = np.full_like(time, VDD / 2)
    return {"time": time, "clk": clk, "en": en, "p1e": early, "inp": vcm + signal / 2,
            "inn": vcm - signal / 2, "outp": vcm + held / 2, "outn": vcm - held / 2, "vcm": vcm}


def test_known_error_reads_one_millivolt():
    table = record([1e-3] * 12)
    falls = enabled_clocks(table, VDD)[0]
    errors, _, _ = sample_errors(table, falls, 3, 8, VDD)
    assert np.max(np.abs(errors)) == pytest.approx(1e-3, abs=1e-6)


def test_worst_error_in_either_order():
    first = [0.0] * 12
    first[4], first[7] = 1e-3, -2e-3
    second = [0.0] * 12
    second[4], second[7] = -2e-3, 1e-3
    for errors in (first, second):
        table = record(errors)
        found, _, _ = sample_errors(table, enabled_clocks(table, VDD)[0], 3, 8, VDD)
        assert np.max(np.abs(found)) == pytest.approx(2e-3, abs=1e-6)


def test_restart_opens_a_second_segment():
    table = record([0.0] * 12, en_low=(300e-9, 420e-9))
    segments = enabled_clocks(table, VDD)
    assert [len(segment) for segment in segments] == [3, 8]


def test_settled_clock_counts_from_the_last_miss():
    table = record([0.0] * 12)
    table["outp"] = table["outp"].copy()
    falls = enabled_clocks(table, VDD)[0]
    late = (table["time"] > falls[4]) & (table["time"] < falls[4] + 60e-9)
    table["outp"][late] += 0.1
    assert settled_clock(table, falls, VDD) == 6


def test_too_few_clocks_fail():
    table = record([0.0] * 12)
    with pytest.raises(WaveError):
        sample_errors(table, enabled_clocks(table, VDD)[0], 8, 8, VDD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "function.txt"
    path.write_text(" ".join(COLUMNS[:-1]) + "\n" + " ".join(["0"] * 8) + "\n")
    with pytest.raises(WaveError):
        read_table(str(path), COLUMNS)


def test_output_cm_that_never_settles_has_no_clock():
    table = record([0.0] * 12)
    table["outp"] = table["outp"] + 0.05
    assert settled_clock(table, enabled_clocks(table, VDD)[0], VDD) is None
